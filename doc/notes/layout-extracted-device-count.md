# Device count of the extracted core

## Failure

With the biquad's layout key in signoff/nelif.toml, the startup bench at tt did not finish within its 10 minutes (signoff sim, 20 Dec 2026).

## Cause

Magic extracts every finger as a device of its own, so the extracted core holds 1468 MOS devices where the schematic holds 176 multi-finger ones. Its 1,600 wiring capacitors cost little by comparison. A 5 us cut of the same startup deck (scratch run at tt, 20 Dec 2026) took 197 s of analysis with the extracted core and 53 s with the schematic. With the parallel fingers of the extracted netlist merged into one device each (w, ad, as, pd and ps summed, ng the finger count, every capacitor kept) it took 49 s, and the oscillator's fifth rising edge came at 4.1531 us against 4.1527 us unmerged.

## Fix

`scripts/merge_fingers.tcl` merges the parallel fingers of Magic's netlist into one device each, with w, ad, as, pd and ps summed, ng set to the finger count and every capacitor and resistor kept. `make` writes `build/extracted/nelif_biquad_merged.spice` after `signoff extract`, and the biquad's `extracted` key in signoff/nelif.toml points the macro benches at it; signoff checks that it matches the schematic and keeps Magic's capacitance. The merged core has 176 MOS devices. The tuned bench at tt ran 4.9 minutes on it (signoff sim, 20 Dec 2026), against 3.2 on the schematic.
