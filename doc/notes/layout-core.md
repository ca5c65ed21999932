# Drawn core

The drawn core is nelif_biquad with everything in it: the twelve OTAs, the two detectors, the four node-1 loads and the integrating capacitors. One Magic Tcl script, `layout/nelif_biquad.tcl`, reads the schematics (`nelif_biquad`, `nelif_ota`, `nelif_cmd`, `nelif_cmload`) and places every device from the kit's generators, so finger counts, sizes and connections come from the netlists. A size changed in a cell is drawn by the next `make layout`. The script stops with an error when a device of a cell is not placed exactly once, when a capacitor array does not use up an instance's m, or when a net between blocks has no channel track.

## Floorplan

The I branch is drawn flipped above a shared channel and the Q branch below it, block for block, so the two are mirror images about the channel. Each branch is one row of blocks: gm1, gmq and gx1, the capacitor array, gx2, gm2, gm3, the node-1 loads and the detector. The array sits between the two 19-finger OTAs, which carry most of the node wiring. The channel holds one Metal3 track for every net between blocks, with the Q nets next to the Q row, the supplies in the middle and the I nets next to the I row. Every port is labelled on its channel track.

Inside a block, devices stand in rows 40 um wide. Every drain and source strip, gate bar and guard ring rises on its own Metal2 stub to a Metal3 track of its net in the channel above its row. Nets that reach more than one row, and the block's ports, run on Metal4 spines at the block's left edge and into the shared channel. All wiring is the script's own straight segments.

## Devices

- Every MOS has its own guard ring, a ptap ring or an ntap ring in its own n-well, and gate contacts at both ends of its fingers.
- The OTA input pairs and the detector pairs are drawn as four finger groups in ABBA order. With an odd finger count the outer groups take the extra finger (3, 2, 3, 2 fingers for n = 5), so the centroids differ by a fraction of a finger.
- A MOS wider than a row is drawn as parallel parts, which LVS merges.
- Each OTA's degeneration resistors form one bank of n parallel rppd bars with their heads joined on Metal2. The 190 um node-1 loads and the 340 um detector sense resistors are drawn as two and three segments in series, so that no resistor stands taller than the 120 um degeneration bars. LVS merges series resistors.
- The integrating capacitors are unit MIMs: the floating halves as two 25.215 um units each (m = 2 in the schematic, 0.01% from the 35.68 um square they replace), the grounded parts as one 25.8 um unit. Each branch has an array of two rows and six columns. Each node takes three columns: the row next to the channel holds its grounded + unit and one unit of each floating half, the far row one unit of each half in mirror order and the grounded - unit, so the swapped-plate halves share one centroid. Lines from the far row turn into lanes between the columns and never pass under another unit.
- Magic's GDS lacks EXTBlock on rppd and rhigh and nSD on rhigh. `layout/resistor_layers.py` adds both over each resistor's salicide block.

## Build and check

| Command | Result |
|---|---|
| `make layout` (part of `make all`) | `build/layout/nelif_biquad.gds` |
| `make layout-png` | `doc/layout.png` from that GDS |
| `signoff extract signoff/nelif_core.toml nelif_biquad` | LVS and `build/extracted/nelif_biquad.spice` |
| `signoff run signoff/nelif_core.toml` | DRC, LVS, extraction, the core bench at every corner and the planted layout fault |

The core bench (`benches/core.sp`) simulates the extracted biquad alone, biased by the project's bias, DAC (code 60), vcm and cascode cells, with the macro benches' quadrature source and limiter load. The bias cells are the deck's own fixture, included from their schematics, so the row judges the drawn core alone. It prints the image rejection at +2.00 MHz, the worse of I and Q, from one AC point for the wanted and one for the image phase.

## Results

DRC has zero errors in the kit's deck and LVS matches (signoff run, 20 Dec 2026). The core measures 611 x 509 um (310,780 um2 by signoff's count).

Extracted wiring capacitance of the integrating nodes, beyond the MIMs and the devices (signoff extract, 20 Dec 2026):

| Node | Total | To vss | To its other side | To other signal nodes |
|---|---|---|---|---|
| n1ip | 331 fF | 149 fF | 61 fF | 18 fF |
| n1in | 317 fF | 144 fF | 61 fF | 18 fF |
| n1qp | 327 fF | 145 fF | 61 fF | 15 fF |
| n1qn | 319 fF | 148 fF | 61 fF | 22 fF |
| out_ip | 246 fF | 111 fF | 46 fF | 15 fF |
| out_in | 246 fF | 115 fF | 46 fF | 15 fF |
| out_qp | 242 fF | 108 fF | 46 fF | 12 fF |
| out_qn | 249 fF | 119 fF | 46 fF | 18 fF |
| vbn | 1308 fF | 1056 fF | | 51 fF |

The rest of each total couples to vdd, vcas, vbn and the OTAs' inner nodes. The schematic's estimate was 54 fF at node 1 and 41 fF at node 2, so the drawn nodes carry five to six times as much; see the note on node capacitance.

Image rejection of the core bench at code 60 (signoff run, 20 Dec 2026):

| Corner | I | Q | image_rejection_db | Gain at 2 MHz |
|---|---|---|---|---|
| tt | 35.96 dB | 36.07 dB | 35.96 dB | 7.43 dB |
| ss_cold | 36.70 dB | 36.83 dB | 36.70 dB | 7.48 dB |
| ss_hot | 28.26 dB | 28.29 dB | 28.26 dB | -3.25 dB |
| ff_cold | 31.78 dB | 31.73 dB | 31.73 dB | 6.03 dB |
| ff_hot | 34.91 dB | 34.99 dB | 34.91 dB | 6.86 dB |

At ss_hot the fixed code leaves the passband well below 2 MHz, which costs gain and rejection at 2 MHz. The row asks for at least 22 dB.

## Not done

- I and Q are mirror images, except that the Q cross-coupling OTAs (gx1q, gx2q) are moved by 0.6 um (see the note on mirrored spines).
- The + and - wires of each node are drawn by the same rules with equal numbers of stubs, the two tracks of a pair span the same length of every channel, and the channel's shields give them the same neighbours there. Inside the OTA blocks the p and n halves are not mirrored, and their tracks sit at different heights of a channel, so node 1's + side still carries 8 to 14 fF more than its - side (4%); node 2's sides are within 7 fF.
- Antenna and density rules are not run.
