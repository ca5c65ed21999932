# Mirrored spines in the shared channel

## Failure

The first LVS of the drawn core (signoff extract, 20 Dec 2026) found the ports in_ip and in_qp shorted, and likewise in_in with in_qn, out_ip with out_qp and out_in with out_qn. After a first fix, DRC (signoff run --only drc, 20 Dec 2026) found six Metal4 notches of 0.1 um (M4.b) in the channel under the capacitor arrays.

## Cause

I and Q are mirror images, so every Metal4 spine of an I block has a twin of the Q block at the same x. An I spine comes down from the top of the channel to its track and its Q twin comes up from the bottom to its own. Where the Q twin's track lies above the I spine's track, the two overlap. In the first channel the I nets lay below the Q nets, so every pair of twin ports was shorted.

The first fix moved the whole Q row by 0.6 um. The capacitor arrays had their lines 1 um apart in places, so a moved Q line came within 0.1 um of an I line. With the I nets still below the Q nets, every I spine also ran across the channel beside its Q twin: at a 4 um track pitch n1ip took 90 fF from n1qp (signoff extract, 20 Dec 2026).

## Fix

The channel holds the Q nets next to the Q row and the I nets next to the I row, so twin spines on mirrored nets never meet. Only the cross-coupling OTAs, whose inputs come from the other branch, still have twins that would overlap. The script checks every pair of twin spines and moves just such a Q block by half a spine pitch (0.6 um, with spines 1.2 um apart). The array lines stand 3 um apart. The coupling between I and Q integrating nodes is now under 20 fF, and DRC and LVS pass.
