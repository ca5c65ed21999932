# Time-step stops at the reference gate line

## Failure

Trim searches and whole-macro transients stopped with 'timestep too small, trouble with node iref' (19 of 30 trim searches in the CI run of the first cut). The stop came at a time that moved with any change of option, stop point, code or seed. A replay of one tt search outside signoff (code steps by `alter` at paused times, 20 Dec 2026) stopped at 18.05 us every time, while the same macro held at its final code ran to 22 us without a stop.

## Cause

The reference node iref holds the gates of every sink of nelif_bias, about 2,900 um2 of MOS gate and nothing else, fed by the ideal bench current. The node's convergence test failed down to a step of 1e-20 s, so the solver, not the circuit, gave up there: with only device charge on the node, its Newton updates did not settle once a comparator edge had cut the step. Runs outside signoff on 20 Dec 2026, each to 8 us or to the known stop:

| Change | Case that stopped | Result |
|---|---|---|
| none | search replay at tt, seed-3 sample, nominal oscillator deck | stops at 18.05, 4.2 and 5.4 us |
| abstol 1e-10 | nominal whole macro | now stops at 6.3 us |
| 10 kOhm between the reference pair and the mirror gates | search replay | stops at 8.05 us, still at iref |
| upper self-cascode fingers 4 um by 1 um | seed-3 sample, nominal oscillator deck; six samples of the oscillator deck at code 68 | the two run through, but two of the six samples stop |
| 10 pF MIM from iref to ground | search replay, seed-3 sample, nominal oscillator deck | all run through |
| chgtol 1e-12 | seed-3 sample | runs through, but loosens every small node |

## Fix

A 10 pF MIM (80 um by 80 um) from iref to ground in nelif_bias. Its linear charge sets the node's Jacobian where the device charge alone did not converge, and it filters the reference as a decoupling capacitor would. The mirror keeps its long self-cascode fingers and their output resistance. The same six samples ran 12 us each with no stop, as they also did without the MIM, so they show no more than that the MIM does no harm. The tt search and the start-up bench at ss_cold (without its earlier tighter reltol) ran through in signoff. The searches keep their restart with another setting, which the CI run shows unused or not.

## Later result

The MIM did not end the stops. In the CI run of 20 Dec 2026 (`.ci/run` on a clean clone at commit 679436b), 13 of the 25 tuned searches and 3 of the 5 hd3 searches stopped on 'timestep too small, trouble with node iref' and started again with trtol 1. In a start-up deck at ff_hot that stopped at 5.7 us, the run went through with the MIM taken out and with an ideal 10 pF capacitor in its place, but not with the MIM, whose kit model puts 55 mOhm in series with the capacitor.

## Second fix

The MIM is gone. `signoff sim` of the tuned bench at tt with its 20 mismatch samples (21 searches a run, 20 Dec 2026) counted these stops:

| Reference gate line | Seed | Searches that stopped |
|---|---|---|
| with the MIM | default | 11 of 21 |
| without it | default | 5 of 21 |
| without it | 2 | 3 of 21 |

With the CI run, that is 24 of 46 searches with the MIM against 8 of 42 without it, every stop at iref. The nominal figures at tt did not move (0.7101%, 34.94 dB, 76.41 nV/rtHz, 1.089 MHz). The mismatch samples did, because the MIM carried an area mismatch draw of its own and every later draw moved with it. The start-up deck without the MIM ran through at all five corners and settled sooner (3.89 us at tt and 4.44 us at ss_cold, against 4.14 and 4.81 us). The cause of the stops that remain is still not known.

## Third attempt

The start-up deck without the MIM was run at the five corners with the project's options alone, without its trtol of 1 (`signoff sim`, 20 Dec 2026). tt, ss_hot and ff_hot ran through (3.89, 4.43 and 3.30 us, in 184, 153 and 227 s of CPU), and ss_cold and ff_cold stopped on 'timestep too small, trouble with node iref' at 7.51 and 10.16 us.

An ideal 10 pF from iref to ground in copies of those two decks, run with ngspice alone, carried ss_cold and ff_cold through (4.79 and 3.68 us, in 188 and 312 s), and 1 pF did not help at ss_cold. With the 10 pF in the deck at all five corners (`signoff sim`), ff_hot then stopped at 11.11 us, at iref again. The capacitor moved the stops and did not end them, so the benches do without it, and the start-up deck keeps trtol 1.

## Cause

The stops do not start at iref. The start-up deck was run again without trtol 1 at the five corners outside signoff (20 and 21 Dec 2026), with a zero-current Verilog-A probe (compiled with openvaf) that printed 16 node voltages at every Newton iteration; it left the runs unchanged (ss_cold still stopped at 7.51079 us, and tt and ff_hot gave the same settle times).

- At ss_cold ngspice tried a 10 ns step, the deck's largest, while the comparator was switching. After about 18 iterations near the solution, q, qb, osc and the comparator tail moved off, by iteration 35 nodes were at hundreds of volts, and from iteration 44 every watched node was NaN. iref stayed within 1.5 mV until then. ff_cold at 10.16 us went the same way from a 0.4 ns step.
- Each of the 11 to 13 retries, every one an eighth of the last step down to 1e-19 s, started from the NaN iterate and stayed NaN. No step can get past such a point, and ngspice then names the first NaN node it checks, iref.
- The runs that passed made the same excursions at most comparator edges, up to about 2 kV, and recovered because the numbers stayed finite. A stop comes when one excursion overflows, which is why its time moves with any change of option, device or stop point, and why a zero-current source added to the ss_cold deck let it run through. The kit's Verilog-A models have no voltage limiting that would hold such a solve back.
- With trtol 1 none of the five corners had a solve at the iteration limit or a node more than 0.21 V outside the supplies, over 10,000 to 21,000 solves a corner, and the settle times were 3.89, 4.44, 4.43, 3.41 and 3.30 us.

The MIM, the capacitor, the resistor and the finger changes above only moved where the steps fell against the comparator edges. The trim searches' stops are likely the same, and were not traced. The start-up deck keeps trtol 1, the searches and tone runs start again with it after a stop, and the comparator's regeneration, where the solves first leave the supplies, is where a lasting fix would go.
