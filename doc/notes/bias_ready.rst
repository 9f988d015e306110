Bias-ready release
=================

Design
------
The release delay of lepif_pdctl only starts once a bias-ready detector trips. Until then XRH holds
the delay capacitor empty, so the whole delay of 85 to 290 ns, timed by the long PMOS XMD, follows
the bias's arrival. The detector compares two currents at node rdy. XDP, one finger of the PBIAS
leg's pfet (3.09/0.28), sources the current that the PBIAS leg carries per finger. XDN, three units
of the NBIAS array (3 x 5.24/1.0), sinks 15 uA for the 20 uA that NBIAS asks of that finger. rdy
therefore rises once the PBIAS leg, the slowest leg behind its 4 pF, carries 75 % of what the IBIAS
diode asks of it. Both copies are drawn among the units they copy, with dummies, XDP between the two
fingers of XMP1 and XDN in the NBIAS array beside XMB0 (doc/notes/opamp_layout_matching.rst), so the
ratio holds over corners. Both currents follow IBIAS, so the trip is a ratio and not a bias level.
The release waits until the PBIAS leg has caught up with the IBIAS diode, whatever the bias level,
and not for the full bias.

A floor is added to the sink. XFP, a pfet of 0.42/16 gated by PDI (the release timer four times
longer), feeds the diode XFN, and XFM adds the same current to the sink (0.38 to 1.24 uA). Once rdy
passes the inverter XIN6/XIP6, hold falls, XDA opens the sink and rdy stays high until PD. The
detector then draws only the floor. In power-down PBIAS is clamped to VDD, XDS cuts the NBIAS copy
and the floor, and XDR empties rdy.

Trip over the corners
---------------------
The table below gives the static trip on the schematic: the sink (XDN and XFM) over the source
(XDP) with the bias settled and rdy held at VDD / 2, from a scratch copy of the wakeup deck. The
last column is the PBIAS leg's current, over its final value, where hold falls with the bias 0.4 us
late and 5 pF on the line.

.. list-table::
   :header-rows: 1

   * - Corner
     - XDP (uA)
     - Sink over source
     - Floor (% of XDP)
     - PBIAS leg at the trip
   * - tt
     - 21.3
     - 0.758
     - 3.3
     - 0.71
   * - ss_cold
     - 20.6
     - 0.752
     - 1.9
     - 0.77
   * - ss_hot
     - 20.4
     - 0.780
     - 1.9
     - 0.66
   * - ff_cold
     - 23.0
     - 0.730
     - 5.4
     - 0.51
   * - ff_hot
     - 21.9
     - 0.764
     - 4.9
     - 0.68

With a late bias the line is still charging when the detector trips, and the IBIAS diode carries 66
to 94 % of its final current, so the PBIAS leg is compared with a ratio of a bias still rising. The
op-amp then has the whole VDD-timed delay while the bias settles. With the bias 0.4 us late, RELB
starts to fall 639 ns after the bias arrives at tt and 801 ns at ss_cold, the summing node is within
1.6 mV of VREF there, and VOUT settles within 1.76 us of the arrival (`signoff sim
signoff/lepif.toml wakeup --corner tt,ss_cold`, extracted op-amp, lepif_network from its schematic).

A bias that ramps up slowly is caught up with long before it is complete. In the record `make
bias-ramp` (doc/pd_records.rst, extracted op-amp) IBIAS ramps from 0 to 10 uA over 10 us from PD's
fall with 5 pF on the line. RELB falls at 28 to 33 % of the final bias over the five corners, and at
tt hold falls 150 ns earlier, at 28 % (scratch copy of the deck with hold probed). The op-amp at that
bias still holds the summing node within 3.2 mV of VREF where RELB starts to fall, C1 holds at most
6.2 mV, and VOUT stays 136 mV or more inside its range. These figures come from the layout that
drew XDP and XDN in the power-down block, and have not been run since the copies moved.

Trip over mismatch
------------------
The bench detector_trip (`benches/detector_trip.sp`) releases PD with IBIAS 0.4 us late and 5 pF on
the bias line, so that the PBIAS leg catches up with an IBIAS diode that has settled. Device probes
do not reach the extracted op-amp, so each current is read from its gate voltage. Once the bias has
settled, IREF steps down by 25 %, and the shift of V(PBIAS) or V(IBIAS) over that step scales its
shortfall at two moments, where rdy rises through VDD / 8 and where hold falls. The log of each
current is taken as linear in its gate voltage over the step. A scratch copy of the deck run on the
schematic at tt with a device probe on XMP1 gave the leg 0.770 of its settled current where hold
falls, and V(PBIAS) gave 0.765.

The figures over 40 mismatch seeds at tt are given in the following table, from `make
detector-trip` (mk/detector_records.mk), which runs `signoff sim build/detector_trip.toml
detector_trip --corner tt -j 2` with rows of 40 samples, and the nominal run apart. Both lepif_opamp
and lepif_network were extracted from their drawn layouts, with no dummy on rdy, nd or sd
(doc/notes/detector_dummy_rdy.rst). Sigma is the sample standard deviation,
and the seed of the least and the largest value is given in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Mean
     - Sigma
     - Least
     - Largest
   * - PBIAS leg over the IBIAS diode where rdy rises
     - 0.788
     - 0.788
     - 0.037
     - 0.682 (33)
     - 0.856 (9)
   * - PBIAS leg over its settled current where rdy rises
     - 0.767
     - 0.768
     - 0.038
     - 0.660 (33)
     - 0.838 (9)
   * - PBIAS leg over the IBIAS diode where hold falls
     - 0.940
     - 0.939
     - 0.024
     - 0.863 (33)
     - 0.978 (9)
   * - PBIAS leg over its settled current where hold falls
     - 0.929
     - 0.928
     - 0.026
     - 0.847 (33)
     - 0.970 (9)
   * - Bias arrival to the rise of rdy (ns)
     - 461.7
     - 463.0
     - 16.0
     - 433.7 (2)
     - 498.8 (18)
   * - Bias arrival to the fall of hold (ns)
     - 484.4
     - 486.6
     - 18.0
     - 455.3 (2)
     - 530.3 (18)

rdy leaves the floor where XDP overtakes the sink, at 0.79 of the diode's demand on average against
the static trip of 0.758 in the first table, and every seed had done so by 0.86. The mean plus three
sigma is 0.90, so the release does not wait for the full bias. hold falls 24 ns later on average,
once rdy has swung to the inverter's threshold, and by then the PBIAS leg, which is still closing
in, carries 0.94 of the diode's demand. Unlike the schematic runs of the first table, the PBIAS leg
of the extracted op-amp starts to fall only as the line nears its settled level, and the diode is
within 4 % of its settled current at both moments.

The same deck on the layout that drew the copies in the power-down block gave 0.741 at the rise of
rdy and 0.873 at the fall of hold, 13 ns apart (nominal, tt, the same drawn network). The move added
55 to 64 fF of wiring to each of rdy, nd and sd, so rdy now swings in 23 ns, and RELB starts to
fall 636 ns after PD in the wakeup bench's run with the bias 0.4 us late at tt, against 625 ns
before the move. The models' mismatch is random, so the centroid offsets of the drawn copies are not
part of these figures.

Attempts that failed
--------------------
The first detector compared a pfet of 2 x 0.42/0.28 on PBIAS with a 4.0/1.0 nfet on IBIAS, so that
both stayed small enough to run continuously. The narrow copies do not track the 3.09 um fingers of
the PBIAS leg: with rdy at VDD / 2 the pfet carried 6.6 to 8.7 uA instead of 5.4 uA, and the trip
spread from 0.44 at ff_cold to 0.54 at ss_hot. The copies were therefore made equal to the units they
copy, which needs 20 uA and 15 uA, and XDA cuts them once the detector has tripped.

The same detector with no floor tripped without a bias. In power-down with no reference the IBIAS
pin floats to 0.46 to 0.62 V at the cold and typical corners, and at release the 5 pF on the line
discharge through the IBIAS diode, which conducts 1.55 uA at first at ff_cold and still 93 nA 2 us
later. The PBIAS leg follows this charge to 2 % of its current, the ratio alone is met, and RELB fell
0.73 us after PD release, 1.27 us before the bias arrived (follower error 11.7 mV on the schematic).
A leakage-level pull cannot stop this, because the cold corners have no leakage to speak of. The floor
beats the pin's charge by a factor of 4.3 at ff_cold, where both are largest, and moves the trip by
1.9 to 5.4 %.

The floor was first cut once ready by a pfet in series with a copy of the release timer, so that the
detector drew nothing after its trip. The floor's nodes then floated in the operating point, and the
pole-zero analysis of the gbw bench on the extracted op-amp found 1512 poles, some of them at a
fraction of 1 rad/s in the right half plane, and took 8 minutes at ss_hot and over 25 minutes at
ff_hot instead of seconds. The floor now runs continuously from a pfet four times longer.

Planted fault
-------------
The planted fault release_timer_length drew the timer PMOS at L = 0.40 um. With the detector it
is no longer caught: with 5 pF on the line the detector trips 10 to 15 ns after release, while the
line still overdrives the mirrors, and a tenth of the delay then suffices for the overdriven
follower. The extracted op-amp gave follower_line 7.0 mV at ff_hot, 6.0 mV at ss_cold and 2.2 to 5.4
mV elsewhere, so the detector made the design tolerate a tenfold slip of the timer. A second fault,
release_timer_switch_length, was added, which draws the timer at L = 0.15 um, the length of the
switches around it: RELB then falls 18 to 42 ns after release with the follower 97.8 mV from VREF at
ff_hot and 11.8 mV at ss_hot.

With the noise-sized OTA the bias line carries the 200 uA tail and PBIAS 4 pF, and the first fault
is caught again: `signoff run signoff/lepif.toml` gives follower_line 36.6 mV at ff_hot with the timer
at L = 0.40 um, and 138.7 mV at ff_hot with it at L = 0.15 um. Both faults are kept.
