===============
LEPIF datasheet
===============

First-order active RC low-pass filter macro, SKY130, 1.8 V devices

1 Description
=============

LEPIF is a first-order active RC low-pass filter for the channel-select baseband of a narrowband
zero-IF receiver. An input resistor R2 of 1 kOhm and a feedback network of R1 (10 kOhm) in parallel
with C1 (15.9 pF) around a two-stage Miller op-amp give an inverting gain of R1/(R2 + 50 Ohm) = 9.52
from a 50 Ohm source, and a corner of 1/(2 pi R1 C1) = 1.00 MHz. The op-amp holds the summing node at
a 0.8 V reference. R1 and R2 are res_high_po units of one size, so the gain rests on a ratio. C1 is a
fixed part and a six-bit bank of equal cap_mim_m3_1 units, set by the pins TRIM<5:0>, and code 32
gives 15.9 pF. A part trimmed once at test holds its corner within 2 % of 1.00 MHz at 27 C and 1.8 V
and within 7 % over temperature and supply.

A power-down pin cuts every bias current, parks both stages and shorts C1 with a MOS switch. On
release the op-amp first settles as a unity-gain follower with C1 still shorted. A delay timed by a
long PMOS, whose current depends on VDD alone, then opens the switch. The delay starts once a
bias-ready detector sees the PBIAS leg catch up with the IBIAS diode, whatever the bias level, so the
filter starts from VREF with C1 empty, also when the bias arrives after PD falls.

The features below are figures of `signoff run` on signoff/lepif.toml and
signoff/crossings.toml, with the op-amp and the network extracted:

* Gain of 9.52 (19.6 dB) within 1 % of R1/(R2 + 50 Ohm) at every corner
* -3 dB frequency within 8 % of 1/(2 pi R1 C1) at every corner
* Phase margin above 58 degrees in the closed filter loop for loads of 1 to 3 pF at every corner
  and crossing
* Input noise of 17.9 nV/rtHz at 100 kHz at tt, an estimate from .noise
* Wake-up to 1 % within 1.33 us of power-down release at every corner and crossing, and within
  1.86 us of the bias's arrival when IBIAS comes up to 2 us after PD falls
* 1.94 mA active at tt, and at most 1 uA powered down
* 1.62 to 1.98 V, -40 to 125 C
* Corner within 2 % of 1.00 MHz after one trim at 27 C and 1.8 V, and within 7 % at the corner's own
  temperature and supply, at the five corners and six crossings
* Phase margin held at codes 0, 32 and 63, supply rejection at codes 32 and 63, and power-down
  current at codes 0 and 63 and with the TRIM pins at VDD / 2
* Verilog-A model of the op-amp, fitted at each corner from the extracted layout

2 Block diagram
===============

The macro consists of the op-amp, drawn as one cell, and the passive network with the C1 bank and
its switches.

::

              +------------------------- lepif -----------------------------+
              |                 +---------------- lepif_opamp ---------+    |
     VIN --R2-+--+--------------|-INN   lepif_ota --> lepif_stage2 -----|-+--+-- VOUT
              |  +--R1--+       |       (B = 1, cascoded) (CS, Cc + Rz) | |  |
              |  +--C1--+-------|---------------------------------------|-+  |
     VREF ----|-----------------|-INP                                  |    |
     IBIAS ---|-----------------|-lepif_bias (mirrors, cascode bias)   |    |
     PD ------|-----------------|-lepif_pdctl (PD buffer, RELB, C1 sw) |    |
              |                 +--------------------------------------+    |
              |  lepif_network: R2, R1, and C1 as Cfix + a six-bit bank     |
     TRIM<5:0>|--> lepif_trim: the bank's switches and their drivers        |
              +-------------------------------------------------------------+

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - lepif_bias
     - IBIAS diode, PBIAS leg with 4 pF to VDD, VCP and VCN cascode legs, footswitches and clamps
   * - lepif_ota
     - nfet_01v8_lvt input pair at 100 uA a side, cascoded PMOS mirrors with B = 1, cascoded NMOS 1:1
       mirror of L = 4 um
   * - lepif_stage2
     - nfet_01v8 common source at 1.5 mA, pfet_01v8 load, Cc of 0.9 pF with Rz of about 940 Ohm
   * - lepif_pdctl
     - PD buffer, bias-ready detector, release timer, RELB driver, nfet_01v8_lvt C1 switch of 64/0.15 um
   * - lepif_network
     - R2 and R1 as eleven res_high_po units of 2.85 x 7.52 um, C1 as Cfix (44 MIM units) and a
       six-bit bank (63 units), and lepif_trim
   * - lepif_trim
     - Six nfet_01v8_lvt bank switches, transmission gates that tie an off unit to VOUT, NOR input
       gates with PD, drivers on a rail filtered from VDD

3 Pins
======

The pins of the macro are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Supply
   * - VSS
     - supply
     - 0 V
     - Ground and substrate
   * - VIN
     - input
     - VREF +/- 42 mV in band
     - Filter input, through R2
   * - VOUT
     - output
     - 0.28 V to VDD - 0.3 V
     - Filter output, for a sampler of 1 to 3 pF
   * - VREF
     - input
     - 0.8 V
     - Reference, a MOS gate only
   * - IBIAS
     - input
     - 10 uA into the pin
     - Bias current, sunk by an NMOS diode
   * - PD
     - input
     - CMOS, active high
     - Power-down, held high while VDD ramps
   * - TRIM<5:0>
     - input
     - CMOS, static
     - C1 code, TRIM5 the most significant bit; driven whenever VDD is up, set before PD falls

4 Operating conditions
======================

The macro is specified under the conditions in the following table. The benches hold the source,
load and bias to these conditions at every corner.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - VREF
     -
     - 0.80
     -
     - V
   * - IBIAS, from a pfet_01v8 mirror on VDD
     -
     - 10
     -
     - uA
   * - Source resistance at VIN
     -
     - 50
     -
     - Ohm
   * - Load capacitance at VOUT
     - 1
     - 2
     - 3
     - pF
   * - PD rise and fall time
     -
     - 1
     -
     - ns

The sign-off corners are tt (1.80 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and 125 C, with the
passives at the extreme worst for the slow transistors) and ff_cold and ff_hot (ff, 1.98 V, -40 and
125 C). Six more crossings of process, supply, temperature and passives are held in
doc/crossings.rst.

5 Electrical characteristics
============================

The rows of the specification and the project's own rows are given in the following table. Every
figure comes from `signoff run signoff/lepif.toml`, with lepif_opamp and lepif_network both
simulated from their extracted layouts. The specification's rows run at code 32, and the own rows of the trim hold the trimmed corner, the phase
margin at codes 0 and 63, the supply rejection at codes 32 and 63 and the powered-down current at
codes 0 and 63 and with every TRIM pin at VDD / 2.
The step rows settle to within 1 % of the 0.8 V step (8 mV). Settled to 1 % of the final output's
distance from VREF (4 mV), the step takes longer than 5.5 R1C1 at tt: 5.53 R1C1 rising and falling,
read from the waveform of `signoff sim signoff/lepif.toml step --corner tt` with both cells
extracted.

.. include:: datasheet_electrical.rst

The gbw row is the plan's budget for the op-amp alone. It is missed at ff_hot, ss_hot, ss_cold and
tt after three recorded attempts (doc/notes/gbw_ff_hot.rst, gbw_attempt_2.rst and gbw_attempt_3.rst)
and stays printed as unmet, while the f-3dB row that it protects is met at every corner and crossing.
The offset and THD rows are stretch rows. The THD figure covers the transistors alone, because the
kit's ngspice model of res_high_po carries no voltage coefficient, so the resistors add no
distortion in simulation.

The phase margin rows hold the load range. The loop bench reads the least margin of VOUT at 0.4, 0.8
and 1.2 V with 1 pF, 2 pF and 3 pF on VOUT, and the crossings hold the same rows.

The active current is held at tt only, because the specification's 2.5 mA and the design's 2.0 mA
budget are typical-corner figures. The figures below give it at every corner.

.. include:: datasheet_active.rst

6 Typical characteristics
=========================

The curves below come from `make plots`, which runs the benches on the extracted op-amp with the
network from its schematic. They were made before the network was drawn and have not been renewed
since.

.. figure:: ac_corners.png

   Filter response at the five corners (ac bench)

.. figure:: step_tt.png

   0.8 V output steps at tt (step bench)

.. figure:: wakeup_tt.png

   Release from power-down with VIN = VREF + 40 mV at tt (wakeup bench)

.. figure:: loop_tt.png

   Loop gain of the closed filter by Tian's method at VOUT = 0.8 V, tt (loop bench)

7 Noise and supply rejection
============================

.. include:: datasheet_noise.rst

The op-amp's flicker noise still dominates at 100 kHz. The OTA runs its pair at 100 uA a side
(gm1 = 1.5 mS) with B = 1, so every mirror device is referred to the input through gm/gm1 of 0.4 to
0.67, and its NMOS mirror runs at L = 4 um, where this kit's flicker noise is about 0.28 of that at
L = 1 um. The five largest contributors at 100 kHz, from the noise bench on the schematic at tt
(`signoff sim signoff/schematic.toml noise --corner tt`, because extraction renumbers the devices), are
given in the second table. While the network was simulated from its schematic, the noise bench
compared the resistors' noise with 4kT R1 + G^2 4kT (R2 + 50) + (1 + G)^2 4kT 1k, with
G = R1/(R2 + 50), and found it within 0.2 % at every corner. The extracted network renumbers its
resistors, so that comparison is no longer run. PSRR is the gain from VS to VOUT over the gain from VDD to VOUT at the same frequency, with the
IBIAS mirror on its own quiet supply.

8 Power-down and wake-up
========================

PD high cuts the bias currents with footswitches and clamps at the rails, parks OUT1 at VSS so that
the output stage is off, and closes the C1 switch. VOUT then sits at the VIN level through R2. On
release the bias comes up and the op-amp pulls VOUT to VREF as a follower. A bias-ready detector
holds the delay capacitor empty until one finger of the PBIAS leg sources more than three units of
the NBIAS array sink (75 % of the leg's current, 0.73 to 0.78 over the corners, measured on the schematic before the
OTA's noise re-size, doc/notes/bias_ready.rst).
A PMOS of 0.42/4.0 um held on by the buffered PD then charges 0.45 pF to an inverter threshold, and
RELB opens the C1 switch. The release delay is 163 ns at tt and 88 to 303 ns over the five corners
(wakeup bench, `release_delay_ns`, both cells extracted), and the filter then settles as a first-order step. The wake-up
rows hold with the bare IBIAS pin, with 5 pF on the bias line, and with the bias arriving 0.4 us and
2 us after PD falls with 5 pF on its line, when the settling is timed from the bias's arrival. The
detector draws no current in power-down, and 0.4 to 1.2 uA once it has tripped.

Both currents of the detector follow IBIAS, so the release waits until the PBIAS leg has caught up
with the IBIAS diode, whatever the bias level, and not for the full bias. The record `make bias-ramp`
(extracted op-amp before the detector's copies moved, network from its schematic, doc/pd_records.rst) ramps IBIAS from 0 to 10 uA over 10 us from PD's fall, with
5 pF on the bias line. RELB fell 2.8 to 3.3 us after PD, at 28 to 33 % of the final bias, with the
summing node within 3.2 mV of VREF and VOUT 136 mV or more inside its range, and VOUT settled 3.4 to
4.3 us after PD fell. Slower ramps were not run.

Two records outside CI, `make pd-glitch` and `make supply-ramp`, ran the extracted op-amp, with the
network from its schematic and before the detector's copies moved, at the five corners and write their figures, failures included, to doc/pd_records.rst. Two rules follow
from them.

PD pulses must be at least 100 ns wide. A pulse resets the filter when it leaves C1 below 10 mV as
PD falls, sets RELB, and re-arms a release delay of at least 90 % of that after a 200 ns pulse. Of
the widths run (1 to 200 ns, at code 32), every width from 100 ns up did so at every corner, and the
other corners reset from 20 ns or less. At ss_cold a 50 ns pulse left 18.3 mV on C1, because PD
switches every bank unit on and the C1 switch then empties up to 22 pF (doc/notes/pd_pulse_trim_bank.rst).
The rule follows the records as they stand, with no further margin.

PD must be held high until VDD has reached 1.62 V. With PD high during VDD ramps of 10 us and 1 us,
C1 stays shorted, the bank's rail VQ is tied to VDD, and the wake-up after release settles in 0.67
to 1.33 us. With PD low during a 10 us ramp, RELB falls 1.6 to 2.8 us before VDD reaches 1.62 V, at
1.16 to 1.35 V, and opens the switch with 112 to 192 mV on C1. With PD low, VQ also follows VDD only
through its filter, so the settling after VDD reaches 1.62 V took 5.5 to 6.7 us at ss_hot and ff_hot,
and at ff_cold the 1 us ramp had not settled by the end of its run.

9 C1 trim
=========

C1 is a fixed part Cfix of 44 units and a binary bank of 63 units, all cap_mim_m3_1 of 9.82 um with
their bottom plates on OUT. Bit i of TRIM<5:0> switches 2^i units onto the summing node, so that

::

    C1 = Cfix + code x Cu,   Cfix = 44 Cu = 9.21 pF,   Cu = 0.209 pF at tt

and code 32 gives the specification's 15.9 pF. Cu is the unit's 0.199 pF of MIM and the 9.8 fF that
the extraction of the drawn array adds between its plates (doc/notes/c1_extracted_units.rst); the
network bench reads C1 = 15.906 pF at code 32 at tt on the extracted network alone. Every unit is equal, so the step and the range scale
with the passive corner as C1 does. One step is 1.3 % of C1 at code 32 and 1.8 % at code 12, so the
best code leaves at most 0.9 % of quantisation. The rows of the specification bind at code 32, and
every row of section 5 is held there.

An on unit joins its top plate to SUM through an nfet_01v8_lvt switch of 2^i units of 7/0.15 um. An
off unit's top plate is tied to VOUT by a transmission gate, so it holds no charge and never floats.
The switch gates and the gates' n-wells run on VQ, a rail filtered from VDD by about 2.2 MOhm and
3 pF, which keeps the supply rejection above 70 dB at 1 MHz at codes 32 and 63, the codes run
(section 5). Each TRIM pin
enters a NOR gate with PD, so in power-down no TRIM level draws supply current, and every bank unit
is switched on, so that the C1 switch empties them with C1. VQ is tied to VDD while PD is high.

The TRIM pins are static CMOS inputs on VDD. They must be driven whenever VDD is up, and set before PD
falls, because a code changed while the filter is active moves charge between the bank and C1, a
case that was not run. An untrimmed part is tied to code 32.

A part is trimmed once at test, at 27 C and 1.8 V. The test program measures the -3 dB frequency
from VIN to VOUT and bisects the code from the top bit down: it sets
the bit, keeps it while the corner stays above the aim, and then compares the codes on either side
of the result. The corner falls as the code rises. The aim is 1.004 MHz rather than 1.00 MHz, because
R1 in res_high_po rises with temperature and the MIM has no temperature term: a code trimmed at 27 C
runs about 3 % fast at -40 C and 6 % slow at 125 C. Holding 2 % at every temperature needs the code to
follow the temperature, which a tuning loop would do.

The ends of the bank are a choice of bandwidth rather than a trim, and the specification's rows are
not held there. The table after the trim table gives their corner and wake-up: at code 0 the f-3dB
ratio falls to 0.913 at ss_hot, and at code 63 the wake-up from a bias 2 us late takes up to 2.11 us.

.. include:: datasheet_trim.rst

10 Matching of two parts
========================

A later macro pairs two LEPIF filters as the I and Q channels. Their gain match is set by the
mismatch of the R1 and R2 units. The own row gain_sigma gives the sigma of the DC gain over 40
mismatch seeds at tt in the table of section 5, on the extracted op-amp. Two independent parts then
differ in gain with a sigma of sqrt(2) times that figure, 0.076 V/V or 0.80 % of 9.52 for the
0.054 of the last run. The corner frequencies of two parts differ with the mismatch of R1 and C1,
which was not run.

11 Layout
=========

Both leaf cells are drawn by klayout.db scripts in `layout/` (`make layout`), which share the device,
tap, via and wire helpers of `layout/devices.py` and read every size from the cells' SPICE lines.
Each cell has its own configuration, in which `signoff run` finds it clean in the kit's KLayout deck
and in Magic's full rules, matches it to the schematic with Magic and netgen, and extracts it with
capacitance only. Antenna and density rules are not run by the sign-off, so an integrator's flow
must check them. The macro lepif, which places the two, is not drawn yet.

The cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Configuration
     - Size (um)
     - Area (um2)
   * - lepif_opamp
     - layout/lepif_opamp.py
     - signoff/opamp.toml
     - 244.7 x 80.8
     - 19,775
   * - lepif_network
     - layout/lepif_network.py, with lepif_trim from layout/lepif_trim.py
     - signoff/network.toml
     - 231.9 x 100.8
     - 23,370

In lepif_opamp the input pair is a two-row common-centroid cross-quad with dummies in its own guard
ring, the NBIAS array is common-centroid with dummies, the NMOS 1:1 mirror is one row ABBAABBA with
two dummies a side, and the PMOS mirror row places XM3 and XM4, and XM5 and XM6, at mirrored places.
The bias-ready detector's copies sit among the devices they copy: XDP in the PBIAS leg's row between
XMP1's fingers, and XDN's three units in the NBIAS array. No dummy sits on the detector's own
nodes, because dummies there upset the filter's operating point (doc/notes/opamp_layout_matching.rst
and detector_dummy_rdy.rst). Every port is labelled on a met4 channel above the blocks.

In lepif_network R2 sits in the middle of one row of eleven equal res_high_po units, with a dummy
at each end, in a p-tap guard ring. R1's series links join neighbouring heads on met1, and the one
link across R2 runs on met2. C1 is one array of 7 x 16 places at an 11 um pitch on one met3 bottom
plate on OUT: three rows of Cfix, two of bit 5, one of bit 4, and one row that holds bits 0 to 3,
with five dummy units whose plates are both on OUT. The units of one net join on met4 across their
gaps, and the summing node runs on met4 over its rows and drops from R2 onto them. lepif_trim is a
column of 41 x 82 um west of the array, its switches and ties facing the array's rows, with the
quiet rail's 3 pF north of its logic. A met3 channel between the two carries each bank node and SUM on
its own track, and the TRIM, PD and supply pads sit on the column's far side.

The extracted capacitance on the loop's two nets, summed over both cells (`netcap` bench of
`signoff run signoff/lepif.toml`, rows sum_ground and vout_ground), is given in the following
table. The coupling between SUM and VOUT, mostly the 9.8 fF that the extraction adds beside each
Cfix unit, is part of C1 as the network bench and the passives of every deck measure it. The rest of
each total couples to the bank nodes, the bias nets and the supplies.

.. list-table::
   :header-rows: 1

   * - Net
     - To VSS (fF)
     - Total (fF)
     - Of it, to the other net (fF)
   * - SUM (INN and the network's SUM)
     - 32.5
     - 608
     - 448
   * - VOUT (OUT of both cells)
     - 236
     - 1,412
     - 448

.. figure:: layout.png

   lepif_opamp

.. figure:: layout_network.png

   lepif_network

12 Behavioural model
====================

model/lepif_opamp.va models the op-amp in Verilog-A with the pins of lepif_opamp (VDD, VSS, INN,
INP, OUT, IBIAS, PD). It holds an input offset, a transconductance into a dominant node that sets the
DC gain and the GBW, a second pole, slew as a smoothly limited current, the output range as smooth
limits, the C1 switch across INN and OUT, and the wake-up after PD falls as two continuous-time
states, a bias ramp and a release delay, each with a smooth threshold. It uses no event functions.

`make model` compiles it with OpenVAF to build/model/lepif_opamp.osdi. The model bench
(`python3 -m lepif.model_bench`, run by signoff at each corner) fits the parameters from block runs of
the extracted op-amp at that corner: open-loop gain and phase with the filter's load, 0.4 V follower
steps, the loaded output range, the switch resistance and supply currents, and a release from
power-down. It then runs the filter on the model with the kit's R1, R2 and C1 and compares the
-3 dB frequency with that of the transistors. The fitted card is written to
build/signoff/lepif/spec/model/CORNER/lepif_opamp.model. To use it in a deck:

::

    .control
    pre_osdi build/model/lepif_opamp.osdi
    .endc
    .include build/signoff/lepif/spec/model/tt/lepif_opamp.model
    NOPAMP vdd 0 sum vref vout ibias pd lepif_va

.. include:: datasheet_model.rst

The model bench's f3db_ratio is the locked row model_f3db (0.97 to 1.03). The own row model_dc_gain
holds the fitted a0 to the same 70 dB as the op-amp's own open-loop gain row.

`make model-records` runs the model at tt in the filter for records too long for CI and writes
doc/model_records.rst and doc/model_records.png: a two-tone sweep at 95 and 105 kHz from 0.2 to
1.6 Vpp, a one-tone THD at 100 kHz, a 20 us wake-up and 20 us steps. The model carries no distortion
below its output limits, so its two-tone products say nothing of the macro's linearity, which the thd
row holds on the transistors. The sweep shows where the fitted limits begin to clip, and the wake-up
and step records agree with the transistor rows of section 5.

13 Logic
========

LEPIF holds no synthesisable logic. Its power-down control is a transistor-level buffer, a timer and
a switch driver in lepif_pdctl, which the rows wakeup, pd_current, function, c1_release and the
wake-up rows with 5 pF on IBIAS and with a late bias judge on the extracted layout. The trim pins
enter static NOR gates and drivers in lepif_trim, whose states the trim, loop, psrr and pd_current
rows judge at their codes. The logic checks of the sign-off (a self-checking model bench, an Icarus reset test and the stock OpenROAD flow
with its slack) have nothing to run on, and no OpenROAD flow is part of the project.

14 Sign-off status
==================

`make test` runs pytest and `signoff run` on signoff/lepif.toml, signoff/opamp.toml,
signoff/crossings.toml and signoff/schematic.toml. Only SIGNOFF PASS is signed off. The rows still
open are listed in signoff/pending, which CI prints.
