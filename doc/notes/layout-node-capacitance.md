# Wiring capacitance of the integrating nodes

## Failure

The drawn integrating nodes carry far more wiring capacitance than the schematic's estimate of 54 fF at node 1 and 41 fF at node 2. The first floorplan, one row of blocks 1270 um long on each side of the channel, gave 595 fF at n1ip and 414 fF at out_ip (signoff extract, 20 Dec 2026). Counted differentially (the capacitance between the two sides in full, the rest at half), that adds 354 fF to node 1's 4.32 pF and 255 fF to node 2's, which tunes the centre about 7% low at a fixed code.

## Cause

Each node joins the drains or gates of four OTAs with 41 fingers in all at node 1 (24 at node 2), the capacitor array, a node-1 load or a detector, and the channel between them. The long devices (3 um loads and tails, 120 um degeneration resistors, a guard ring on every device) make the OTAs large, and every finger's drain has its own stub and shares a row track 0.5 um from the other side's track. With the caps left out, the 19-finger cross-coupling OTAs alone gave 92 fF of the 252 fF at n1ip.

## Fix so far

Each step was measured with `signoff extract` on 20 Dec 2026:

| Step | n1ip | out_ip |
|---|---|---|
| One long row of blocks | 595 fF | 414 fF |
| Rows wrapped in blocks 72 um wide, caps in a 3 x 4 array | 373 fF | 299 fF |
| Blocks 40 um wide, wide devices split | 364 fF | 289 fF |
| Q nets next to the Q row in the channel | 324 fF | 264 fF |
| Caps in two rows with lanes for the far row's lines | 310 fF | 223 fF |
| vss shields between the channel's pairs | 320 fF | 234 fF |
| Both tracks of a pair as long as the longer | 331 fF | 246 fF |

The shields and the equal track lengths cost about 10 fF a node each. The shields take the coupling between different signal nodes in the channel (up to 15 fF) to the supply instead, and the equal lengths bring the two sides of node 2 within 7 fF. The channel's track pitch hardly matters: 2.4 um instead of 1.2 um moved n1ip by 5 fF, and rows 28 or 56 um wide instead of 40 um moved it by 5 fF. The remainder sits in the OTA blocks: the 19-finger cross-coupling pair alone gives n1ip 59 fF on its input side (gx1q) and 42 fF on its output side (gx1i). Counted differentially, the drawn wiring now adds about 192 fF to node 1 and 146 fF to node 2, against 27 and 21 fF from the schematic's estimates, so the centre at a given code sits about 3% lower than on the schematic. The oscillator's estimated load follows half of the extracted node capacitance beyond the MIMs, so the loop tracks the drawn core, but the DAC's range at ss_hot must absorb the shift. Shorter devices or shared rings in the OTAs would be the next step; their sizes belong to the OTA's design.
