# Device count of the extracted core

## Failure

With the biquad's layout key in signoff/nelif.toml, the startup bench at tt did not finish within its 10 minutes (signoff sim, 20 Dec 2026).

## Cause

Magic extracts every finger as a device of its own, so the extracted core holds 1468 MOS devices where the schematic holds 176 multi-finger ones. Its 1,600 wiring capacitors cost little by comparison. A 5 us cut of the same startup deck (scratch run at tt, 20 Dec 2026) took 197 s of analysis with the extracted core and 53 s with the schematic. With the parallel fingers of the extracted netlist merged into one device each (w, ad, as, pd and ps summed, ng the finger count, every capacitor kept) it took 49 s, and the oscillator's fifth rising edge came at 4.1531 us against 4.1527 us unmerged.

## Remedy

Not applied yet. signoff accepts a project netlist for a drawn cell (the cell's `extracted` key) if it matches the schematic and keeps at least half of Magic's capacitance, so a netlist with merged fingers and all of Magic's capacitors would qualify. Until then every macro bench that simulates the drawn core runs about four times longer than on the schematic.
