.PHONY: model-test model-records

# Procedures of the model bench, the committed case's generator and the
# model's own Icarus self-test
model-test:
	tclsh tests/model/all.tcl

# Records on the model at tt that are too long for CI: lock from reset from
# every starting code, and the response to blockers near the channel
model-records:
	tclsh scripts/model_records.tcl tests/cases/model_table_tt.txt doc/model_records.md
