# Mismatch draws across reset need a fixed seed

## What we saw

The trim search relies on one ngspice process keeping its mismatch sample while the code is changed with `alterparam` and `reset`. We checked this on a resistor divider with `agauss` in a parameter and on two sg13_lv_nmos devices from `mos_tt_mismatch`, in one `ngspice -p` session each:

- With `.option seed=7` (or `seed=1` for the kit devices) the values after `alterparam` and `reset` were the same draw, and a second process reading the same netlist got it too.
- Without a seed option every `reset` drew new values. A search run that way would compare codes on different samples.

## What to do

Every deck that is opened with `meas::spice_open` for a search must set a fixed seed. The header that signoff writes for each corner and sample contains `.option seed`, so decks that include it are safe. Test session-1.2 runs the divider with a seed and checks that the draw is kept. The case without a seed was run once outside the tests only.
