# Singular matrix at the vcm buffer's compensation node

The small-signal benches change the code between analyses, and every analysis solves a new operating point of the whole macro.

## Failure

With ngspice's default operating-point sequence, the first plain Newton iterations printed `Warning: singular matrix: check node xmacro.xvcm.compensation` at some codes. In a sweep of 15 codes at tt on the macro without its oscillator, 6 codes showed it (45, 54, 72, 90, 99 and 108), always after a `vmax` warning of the kit's rppd model in the vcm buffer. ngspice then went on to gmin stepping and converged, but the session runner counts the warning as an error, so the bench stopped.

The compensation node joins the 100 kOhm rppd resistor and the Miller capacitor, so its only DC path is the resistor. When a Newton step drives the resistor beyond the voltage range of its model, its conductance drops to nothing and the node floats.

## Fix

The dac and cmfb benches set `.option noopiter`, which sends every operating point straight to gmin stepping. None of the 128 codes of the dac bench showed the warning at tt, and the operating points agree with those of the default sequence (vbn 0.2096 V at code 0 and 0.2378 V at code 64 with both). The other small-signal benches run the same kind of operating points and can meet the same warning.
