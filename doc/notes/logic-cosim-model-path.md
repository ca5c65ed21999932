# d_cosim cannot find the compiled logic from a run folder

The d_cosim wrapper loads the compiled Icarus model (build/logic/tune_ctrl.vvp) through the sim_args of its model line. Benches that signoff runs start ngspice in their own run folder, not in the project root.

## Failure

We tried the wrapper with small decks and an inverter module, run from the project root and from another folder.

- libvvp opens the sim_args path relative to the folder that ngspice runs in. The sourcepath is not searched.
- With a path that does not resolve, ngspice prints "Unable to open input file" and a port count warning, and then finishes the transient with every bridge output low. The run exits with status 0.
- With a literal `$ROOT` in the path, as a plain ngspice run sees it, ngspice hung after the initial transient solution and had to be stopped.

A bench could therefore pass a check that never ran the logic, or stall until its time limit.

## Fix

- make logic-build writes build/logic/tune_ctrl_vvp.sp, a single `.param tune_ctrl_vvp="..."` line with the absolute path of the model. It is rewritten on every build, so a moved tree gets its own path.
- The wrapper includes that file by the path relative to the project root. ngspice finds it from the root directly and from a run folder through the sourcepath. signoff's start-up file puts the root there, and the start-up files written by make logic-cosim and logic-mapped do the same. signoff's deck reader resolves the include against the root as well.
- When the file is missing, ngspice stops with "Could not find include file", which fails the run.
- The vvp parameter of the subcircuit instance can still override the path.

Every d_cosim bench should still check that the code moves, and run under a time limit.
