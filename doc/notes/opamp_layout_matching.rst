Matched groups in the drawn op-amp
==================================

Bias-ready detector copies
--------------------------
The bias-ready detector compares two copies (cells/lepif_pdctl.spice): XDP, one finger of XMP1 in
the PBIAS leg, and XDN, three NBIAS units like those of the IBIAS diode XMB0. Both are drawn in the
bias block of `layout/lepif_opamp.py`, among the devices they copy, while the netlist keeps them in
lepif_pdctl. Every finger of the two rows below has its own diffusion with one dummy at each end,
tied to the net of the stripe beside it, as the other fingers of those rows have, except that XDP has
its dummy on its VDD side only and XDN's units have none (doc/notes/detector_dummy_rdy.rst). In the
lower row the dummies of XMB0 and XMB2 face XDN's ends across the 0.34 um breaks.

Their places are listed in the following table, with centroids from the drawn finger positions.

.. list-table::
   :header-rows: 1

   * - Copy
     - Row
     - Place
     - Centroid against the devices copied
   * - XDP, 3.09/0.28, 1 finger
     - pfet row of the bias block
     - XMP1, XDP, XMP1, XMP3, left to right
     - On the centroid of XMP1's two fingers
   * - XDN, 3 units of 5.24/1.0
     - NBIAS array
     - 2 units in the lower row between XMB0 and XMB2, 1 unit in the upper row where the pair's
       mirror image falls
     - 0.21 um left of and 1.21 um below the array's centroid, which XMB0, XMB1, XMB2 and XM0 share

XDN's three units cannot share the array's centroid, since every other device there has an even
count, split evenly between the two rows, and the upper row is the lower one turned by 180 degrees.
The split of two and one keeps the other devices' places unchanged. The upper unit stands in the
5.45 um slot of the lower pair's mirror image, so its breaks to its neighbours are 0.98 and 0.99 um
instead of 0.34 um. XMP3, which sets only the VCN leg's current, has moved from XMP1's centroid to
4.68 um right of it, at the end of the row beside its clamp XCN3.

No dummy sits on rdy, nd or sd, since dummies there upset the filter's operating point. rdy, nd and sd now run from the bias block to the power-down block on 0.5 um met4 tracks
of the top cell's channel. The extracted wiring capacitance of rdy, nd and sd is 62, 63 and 73 fF,
against 8, 8 and 9 fF with the copies in the power-down block (`signoff sim signoff/lepif.toml
wakeup`, extracted netlists before and after the move). doc/notes/bias_ready.rst gives the later
fall of hold that follows.

The move added three channel tracks of 1.1 um pitch and widened the NBIAS array by 5.79 um with
XDN's dummies, and taking them out narrowed the cell by 2.6 um again. The cell grew from 241.5 x
77.5 um (18,719 um2) to 244.7 x 80.8 um (19,775 um2, `signoff run signoff/opamp.toml --only drc,lvs,pex`).

PMOS cascode row
----------------
The OTA's PMOS cascodes XM3C to XM6C (46.23/0.28, 4 units each) are islands of two fingers at a
pitch of 3.23 um, in the order CDABABCD, where A is XM3C, B XM4C, C XM5C and D XM6C. XM3C and XM5C,
the cascodes of the mirror from d1, both have their centroid half an island left of the row's
middle, and XM4C and XM6C, those of the mirror from d2, half an island right of it. The two groups'
centroids therefore lie 3.23 um apart as drawn.

Each mirror's two cascodes share one centroid. A linear gradient of g mV/um in threshold voltage
shifts XM3C and XM5C by 3.23 g against XM4C and XM6C, which moves x3 and x5 together against x4 and
x6 by that much. Each mirror's two devices keep equal drain voltages, so its ratio holds, and d1 and
d2 are set by the diodes XM3 and XM4, not by the cascodes. The input offset therefore does not
follow the gradient to first order. The mismatch of the simulator's models is random and has no
gradient, so no run covers this case.

The PMOS mirror row above the cascodes, BDCAACDBACDBBDCA in pairs of fingers, puts the centroid of
each of XM3 to XM6 in the middle of the row, as drawn.
