# Oscillator comparator

## Failure

The first comparator (one summing stage with a cross-coupled load and a
current-mirror second stage) left the oscillator at 3.1 MHz where the ramp
alone gave 3.7 MHz. Its output node crossed the inverter threshold 4 ns after
the rising crossing and 23 ns after the falling one. With the thresholds
switched by transmission gates on the ladder, the gates barely conducted at
1.08 V and -40 C, the threshold nodes took tens of ns to settle, and their
charge injection kicked the threshold by 15 mV, so the comparator chattered
and the oscillator counted double (6.8 MHz at ss_cold).

## Fix

Three stages (two gain stages with partial positive feedback, then a mirror
stage and inverters), 8 uA a stage from the bias block's 4 uA. The threshold
is no longer switched on the ladder: two threshold pairs with swapped gates
sit on the ladder ends, and the output steers their tails. This keeps the
ladder free of switches and the flip itself speeds the transition. The delay
is near 2 ns each way at tt. The drive switches on the OTA input are wider
(2 um and 6 um) for 1.08 V and -40 C.
