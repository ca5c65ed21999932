.PHONY: flow

# The stock flow on tune_ctrl by hand, with its timing at slow and fast
flow:
	tclsh scripts/flow.tcl build/flow
