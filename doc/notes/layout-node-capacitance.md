# Wiring capacitance of the integrating nodes

## Failure

The drawn integrating nodes carry far more wiring capacitance than the schematic's estimate of 54 fF at node 1 and 41 fF at node 2. The first floorplan, one row of blocks 1270 um long on each side of the channel, gave 595 fF at n1ip and 414 fF at out_ip (signoff extract, 20 Dec 2026). Against 4.32 pF a node, that tunes the centre about 12% low at a fixed code.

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

The channel's track pitch hardly matters: 2.4 um instead of 1.2 um moved n1ip by 5 fF. The remainder sits mostly inside the OTA blocks. The oscillator's estimated load follows half of the extracted node capacitance beyond the MIMs (about 150 fF), so the loop tracks the drawn core, but the centre at a given code moves about 7% lower and the DAC's range at ss_hot must absorb it. Shorter devices or shared rings in the OTAs would be the next step; their sizes belong to the OTA's design.
