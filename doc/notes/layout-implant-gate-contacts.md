# Implant rules at one-sided gate contacts

## Failure

The first DRC of the drawn core (signoff run --only drc, 20 Dec 2026) gave 368 pSD.i errors (pSD enclosure of a PFET gate under 0.30 um) and 1100 pSD.j errors (pSD within 0.30 um of an NFET gate), on every transistor.

## Cause

The devices were generated with a gate contact at the top of each finger only. On the side without a contact the generator draws the guard ring at the poly-to-diffusion spacing, which leaves the ring's pSD (NMOS) or the device's own pSD edge (PMOS) 0.22 um from the gate.

## Fix

Every MOS is generated with gate contacts at both ends. The rings move out by the contact's width, both implant rules pass, and the wiring uses the top contact bar as before.
