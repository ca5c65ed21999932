# DAC switch leakage at ff_hot

The MSB groups of diode fingers are switched in their drains, and the binary bits are steered by NMOS switches between vbn and a dump diode. The unit current is about 52 nA and the diode carries 4 to 6 uA, so a nanoampere in the wrong place is already 2% of a unit.

## Failures

At ff_hot the runs of all 128 codes showed three separate leakage paths:

- The boundary steps fell to 0.57% (31 to 32), 0.92% (63 to 64) and 0.71% (95 to 96), against about 1.1% at the other corners. An off group switch had its gate at ground and its source pulled to ground by the stack below it, so it sat at zero gate-source voltage. A w=1u l=1u switch leaks about 6 nA there (3 nA at l=4u, 2.8 nA for two in series), and that current joins the diode from vbn.
- The step where all five bits turn on fell to 0.75%. The dump diode then carried no current, its node fell to ground, and the off dump switches leaked the same way.
- The steps alternated by about ±5% of a step with the binary carries. The operating point showed each on switch carrying about 1 nA more than its PMOS cell delivered. This is gate tunnelling from the d pin at 1.32 V through the switch channel into vbn, so every bit that is on adds a constant to its weight. Making the switches longer (l=2u) made it worse.

## Fixes

- Each group switch is a pair of NMOS in series whose link a small PMOS pulls to vdd while the group is off. The switch on the vbn side then sits at about -0.15 V of gate-source voltage, and what the lower switch leaks comes from vdd and never reaches vbn. The group enables come from a NAND and a NOR of d5 and d6, so each group has one switch pair.
- Two units flow into the dump at every code, so the dump node never falls to ground.
- The steering switches are w=0.2u l=0.3u, a tenth of the earlier gate area. The largest drop, 17 mV for bit 4 at ss_cold, does not move the self-cascode cells.

At ff_hot the steps now fall smoothly inside each segment and the boundary steps are 1.07 to 1.15%. The group switches still carry gate current from vdd into the diode (a few nanoamperes at ff_hot), which only shifts the boundary steps slightly.
