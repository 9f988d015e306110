LEPIF design review
===================

1 Scope
-------

Before design, the plan of LEPIF was worked through case by case against the specification alone,
and a second reading of the plan added one more case (F1 to F13). The first circuit, with every row
met on the schematic, was then read in the same way (F14 to F18), then the drawn op-amp (F19 to F25)
and the fourth plan, which adds the noise, power and load budgets (F26 to F30), then the re-sized
op-amp (F31 to F36) and the plan of the C1 trim (F37 to F42). Each finding below states the failing
case, its severity, the fix that the design carries, and the run or test that covers it.
Figures are from `signoff run signoff/lepif.toml` at the five corners, unless the row says
otherwise. Those of F21, F36 and F41 come from runs with lepif_opamp and lepif_network both extracted
from their layouts; every other row's figures come from earlier runs, with lepif_opamp extracted
and lepif_network simulated from its schematic. Rows whose part is not built yet name the item of
`signoff/pending` that holds them.

2 Findings
----------

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run or test
   * - F1
     - serious
     - The loop budget named the crossover, while the f-3dB error follows the mid-band GBW. At ss_hot
       a crossover of 260 MHz needed Cc small enough to leave under 52 degrees.
     - GBW of at least 220 MHz at every corner, read at 10 MHz. The phase margin is read only at the
       crossover.
     - Own row gbw (gbw bench, lepif_opamp alone): 285 MHz at ff_cold, 217 to 219 MHz at tt and
       ss_cold, 205 MHz at ss_hot and 166 MHz at ff_hot, out of reach after three attempts and open in
       pending. Row f3db: 0.946 to 0.966.
   * - F2
     - serious
     - Cc and Rz move with the passive corner and 1/gm2 with temperature, so a 4 degree spread
       between tt and the corners was too little.
     - 57 degrees budgeted at every corner, with ff_cold on low passives and ff_hot on high.
     - Row phase_margin: 63.9 degrees at ff_cold, 64.4 at ss_hot, 69.0 at tt. The crossings with tt
       and low or high passives give 63.6 and 74.6 degrees (`signoff run signoff/crossings.toml`).
   * - F3
     - serious
     - A PMOS mirror at L = 0.18 um gave a mirror pole near 1 GHz and 3.6 to 4.5 mV of offset.
     - Mirrors at L = 0.28 um with W L of about 4.9 um2 per 50 uA unit, Cc of 0.9 pF. The noise
       re-size (F27) made the PMOS mirrors 32/0.35 um at 100 uA and the NMOS mirror 32.6/4.0 um.
     - Stretch row offset_sigma: 2.25 mV over 40 seeds. Row phase_margin. The gbw bench listed the
       op-amp's poles and zeros from pz until the drawn detector copies left pz unconverged at ff_hot
       for six minutes (doc/notes/gbw_pole_listing.rst); the listing is no longer run.
   * - F4
     - serious
     - With a noise gain of 10.5 a sample's offset can clip the 0.4 to 1.2 V step at 1.62 V, and a
       clipped step could still settle on its clipped level.
     - Both mirror input legs cascoded, so mirror drains match. Settling is measured against the
       part's own start level plus the ideal step.
     - Rows settle_rise_mismatch and settle_fall_mismatch: at most 4.945 R1C1 over 10 seeds at
       ss_cold and ss_hot. Own rows step_ratio_rise and step_ratio_fall: 0.9994 at worst.
   * - F5
     - serious
     - One series cascode-bias branch needed VCP above VCN, about 1.9 V, so the NMOS mirror fell into
       triode at 1.62 V.
     - Two legs, VCN from a PBIAS-fed NMOS diode and VCP from an NBIAS-fed PMOS diode.
     - Own row sat_margin (opmargin bench), run on the schematic by `signoff/schematic.toml`,
       because device probes do not survive extraction: 55.1 mV at worst (ss_hot and ss_hot_high)
       over its eleven corners. Row dc_gain at ss_cold: 0.9996.
   * - F6
     - serious
     - An nfet_01v8 C1 switch with 0.8 V terminals was about 9 kOhm at ss_cold, and a mid-rail IBIAS
       switch did not conduct there.
     - nfet_01v8_lvt C1 switch, 40/0.15 in the plan and 64/0.15 as built
       (doc/notes/c1_switch_crossing.rst). Every power-down cut is a footswitch on VSS or a gate clamp
       to a rail.
     - Own row c1_release (wakeup bench): 5.9 mV at ss_cold, 0.6 mV at tt, 7.9 mV at the cold
       low-supply crossing.
   * - F7
     - serious
     - A wake-up band centred on the nominal output fails a good part that has 0.3 mV of offset.
     - The band is centred on the run's own final value, checked flat over its last 0.5 us.
     - tests/test_measure.py: a 20 mV offset on the part leaves the settling time at tau ln 100.
   * - F8
     - minor
     - An absolute DC gain ratio would pass a non-inverting gain.
     - gain_ratio = -slope (R2 + 50) / R1.
     - tests/test_measure.py and tests/test_post.py: a slope of +9.52 gives -1.
   * - F9
     - minor
     - R1 C1 spans 117 to 214 ns, not 126 to 195 ns.
     - Budgets corrected. ss at 1.62 V, 125 C with high passives added to the crossings.
     - `signoff run signoff/crossings.toml`: wake-up 1.32 us there, every row met (doc/crossings.rst).
   * - F10
     - minor
     - A PD pulse of a few ns empties C1, and with PD low during a supply ramp RELB fires early.
     - The datasheet states the least PD pulse, 100 ns since the C1 bank (50 ns with the bias-ready
       release alone), and that PD is held high until VDD reaches 1.62 V.
     - Records `make pd-glitch` and `make supply-ramp`, section 8 of the datasheet.
   * - F11
     - minor
     - The slew figure of 250 V/us was wrong and protected no row.
     - 2 x 100 uA / 0.9 pF = 222 V/us. The settling rows rest on GBW.
     - The model bench fits the slew at every corner, given in section 11 of the datasheet.
   * - F12
     - rejected
     - A triode MOS Rz biased from a replica cannot be biased at ss_cold and 1.62 V.
     - Rz stays in res_high_po, now about 900 Ohm, and the phase margin budget carries its spread.
     - Row phase_margin at five corners.
   * - F13
     - serious
     - The specification binds its rows with the op-amp extracted, while the plan judged them on the
       schematic only. A layout that adds 15 fF to the mirror node costs about 3 degrees, so a corner
       at 57 degrees on the schematic could ship near 54 degrees.
     - Every locked row must pass with the extracted lepif_opamp inside lepif, in the configuration
       that extracts it, and stays open until it does.
     - lepif_opamp is drawn (layout/lepif_opamp.py), DRC- and LVS-clean (`signoff run
       signoff/opamp.toml`, whose DRC runs no antenna or density rules), and every row of lepif.toml and crossings.toml runs with it extracted.
   * - F14
     - serious
     - R1 and R2 units of 1.00 um, a width that the kit does not draw, gave a gain sigma of 2.2 % of
       9.52 over 40 seeds at tt, while gain_ratio hid it.
     - Units of 2.85 x 7.52 um, R2 one unit and R1 ten (doc/notes/gain_spread.rst).
     - Own row gain_sigma (dcgain bench, 40 seeds at tt): 0.054, 0.56 % of 9.52.
   * - F15
     - serious
     - The bottom plates of C1 and Cc and the mirror-node loads were missing, and with them the
       least phase margin, at ss, 1.62 V, -40 C with low passives, fell to 53.7 degrees.
     - Loads estimated in the schematics until drawn, the output stage at 1.5 mA and Rz re-tuned to
       about 610 Ohm on the extracted op-amp (doc/notes/phase_margin_crossing.rst). Dummies kept off
       the mirror nodes (doc/notes/layout_dummies.rst).
     - Own row phase_margin_ss_cold_low in `signoff/crossings.toml`: 62.0 degrees, extracted op-amp,
       with Rz now about 900 Ohm (doc/notes/noise_mirrors.rst).
   * - F16
     - serious
     - With 5 pF on the bias line the release delay, charged by a copy of PBIAS, fell to 9 to 29 ns,
       the follower was 145 mV from VREF at RELB, and VOUT left its range at ss_cold.
     - The delay is timed by a PMOS held on by PDI, whose current depends on VDD alone, and PBIAS is
       decoupled by 2 pF (doc/notes/release_timer.rst).
     - Own rows wakeup_line (1.33 us at worst, ss_hot_high), follower_line (1.8 mV) and range_line
       (136 mV), wakeup bench with 5 pF on IBIAS, five corners and the crossings.
   * - F17
     - minor
     - The phase margin moves with the output level, and the loop bench read it at 0.8 V only.
     - The loop bench reads it at VOUT of 0.4, 0.8 and 1.2 V and prints the least.
     - Row phase_margin. tests/test_post.py feeds unequal margins with the least at each level.
   * - F18
     - minor
     - Stale words: the pdctl header's 130 ns delay, the tones of function.sp on VREF, the DC gain of
       gbw.sp read at 1 kHz beside its 1 kH inductor.
     - Comments corrected. The gbw bench's inductor is 1 GH and the DC gain is read at 10 Hz.
     - Read again with this table.
   * - F19
     - serious
     - The release timer runs on VDD alone, so with IBIAS arriving 0.4 us after PD falls C1 opened
       under a dead op-amp, and when the bias came VOUT fell to 0.07 V at ff_cold. The wakeup row
       still passed.
     - A bias-ready detector holds the delay capacitor empty until the PBIAS leg carries 75 % of the
       current that the IBIAS diode asks of it (doc/notes/bias_ready.rst).
     - Own rows wakeup_late04, follower_late04, range_late04, wakeup_late2, follower_late2 and
       range_late2 (wakeup bench, IBIAS 0.4 us and 2 us late, 5 pF on the line) at every corner and
       crossing: follower error at most 2.5 mV, VOUT 136 mV or more inside its range, settled 1.07 to 1.84 us after the bias's arrival.
   * - F20
     - serious
     - No load range was stated, and 4 pF left 53.2 degrees at ss, 1.62 V, -40 C, low passives.
     - A stated range of 1 to 3 pF (F28), held.
     - Own rows phase_margin_1p and phase_margin_3p (loop bench), lepif.toml and crossings.toml: 60.5
       degrees with 3 pF at ff_cold and 58.4 at the cold low-supply crossing, 65.8 with 1 pF at worst.
   * - F21
     - minor
     - Every figure of lepif.toml is labelled "met on the schematic", because lepif_network is not
       drawn.
     - lepif_network is drawn (layout/lepif_network.py) and extracted, so no listed cell runs from
       its schematic, and the estimated loads are gone from its netlist.
     - `signoff run signoff/lepif.toml` and `signoff/crossings.toml` simulate both cells from their
       extracted layouts, and their tables no longer say "met on the schematic". `signoff run
       signoff/network.toml`: DRC, LVS, extraction and the row network_ratio (R1/R2 = 10.00 at every
       corner) pass.
   * - F22
     - minor
     - The NMOS mirror row was ABBA with one dummy a side, and XM3 sat at the ends of the PMOS row with
       XM4 in its centre.
     - The NMOS mirror row is ABBAABBA with two dummies a side, and the PMOS row places XM3 and XM4,
       and XM5 and XM6, at mirrored places with every centroid in the middle of the row.
     - Stretch row offset_sigma on the redrawn op-amp: 2.25 mV over 40 seeds.
   * - F23
     - minor
     - Offset sigma was 3.69 mV on the drawn op-amp against the 3.5 mV budget.
     - The larger mirrors of the noise re-size lower it.
     - Stretch row offset_sigma: 2.25 mV.
   * - F24
     - minor
     - The kit's res_high_po model carries no voltage coefficient, so the THD figure leaves out the
       resistors' own distortion.
     - The README and the datasheet say so beside the THD figure.
     - Stretch row thd: -91.3 dB at tt, transistors only.
   * - F25
     - serious
     - The documents left out what an integrator needs and carried stale figures.
     - The README opens with the design, its block diagram and its results, the stale figures are
       renewed from the runs that name them, and the DRC statements say that antenna and density rules
       are not run. The outline, pins and LEF follow with the drawn macro.
     - Read with this table. The integration items stand in `signoff/pending` (macro_layout).
   * - F26
     - serious
     - A detector tripping against a VDD-set reference trips at 74 % of the bias at ff_cold but 29 to
       31 % at ss, and an AND with the timer adds no settling time after a late trip.
     - The detector compares a PBIAS unit with three NBIAS units, so its trip is a device ratio, and
       it holds the delay capacitor empty, so the whole delay follows the trip. A floor of a quarter
       of the timer's current, which runs for as long as PD is low, moves the trip by 1 to 6 % and
       keeps the charge of a floating IBIAS pin from tripping it.
     - The late-bias rows of F19.
   * - F27
     - serious
     - The 15 nV/rtHz budget lay below the thermal noise of the planned devices, and the NMOS
       cascodes added 8.5 nV each because the mirror under them left saturation.
     - B = 1 with 100 uA a side (gm1 = 1.5 mS), PMOS mirrors at gm/Id 10 and L 0.35 um, the NMOS
       mirror at gm/Id 6 and L 4 um, where this kit's flicker noise falls with L
       (doc/notes/noise_mirrors.rst).
     - Own row noise_100k (noise bench, tt): 17.9 nV/rtHz, estimated from .noise. The noise bench on
       `signoff/schematic.toml` lists the five largest contributors.
   * - F28
     - serious
     - A second stage at 0.8 mA left 42.8 degrees with 4 pF at the cold low-supply crossing.
     - The second stage keeps 1.5 mA, the load range is 1 to 3 pF, and the active current is held to
       2.0 mA.
     - Own rows phase_margin_3p (F20) and active_budget (active bench, tt): 1.94 mA with the detector.
   * - F29
     - serious
     - The noise-sized NMOS mirror fell into triode under the old VCN, -120 mV at ss_cold.
     - The VCN diode runs at gm/Id 3.05 (0.42/0.80 um), which lifts VCN by about 0.2 V. A resistor under
       the diode was tried and dropped, because its lift moved with the passive corner.
     - Own row sat_margin (`signoff/schematic.toml`, eleven corners): 55.1 mV at worst, XMP3 at ss_hot.
   * - F30
     - minor
     - The rule that the mirror doublet stays above twice the crossover cannot hold with noise-sized
       mirrors.
     - Rule dropped. The NMOS mirror's gate load of about 1.5 pF puts its doublet near 60 MHz.
     - Rows phase_margin, settle_rise and settle_fall, own row gbw.
   * - F31
     - minor
     - The gbw row's out-of-reach record rests on three attempts made on the previous first stage
       (B = 2, 50 uA a side), and the row misses 220 MHz at four corners.
     - Not yet made. Three attempts on today's op-amp, or the row met, belong with the assembled
       macro.
     - Open in `signoff/pending` (review_f31 beside lepif:spec:gbw): 166 MHz at ff_hot, 205 MHz at
       ss_hot, 217 to 219 MHz at ss_cold and tt.
   * - F32
     - minor
     - The active current I(VDD) + I(IBIAS) is 2.095 mA at ff_hot against the 2.0 mA budget (1.777 to
       1.982 mA at the other corners), and the budget row runs at tt only, so no document showed it.
     - The datasheet gives the active current at every corner, and says that the 2.0 mA budget and
       the specification's 2.5 mA are typical-corner figures.
     - doc/datasheet_active.rst, written by doc/datasheet.py from `signoff sim signoff/lepif.toml
       active` at the five corners: 1.938 mA at tt, 2.095 mA at ff_hot.
   * - F33
     - minor
     - The detector compares two currents that both follow IBIAS, not a bias level, so a slowly
       ramping IBIAS opens C1 long before the full bias, while the README said the filter could not
       start under a half-biased op-amp.
     - The README, the datasheet, doc/notes/bias_ready.rst and the lepif_pdctl comments say that
       the release waits until the PBIAS leg has caught up with the IBIAS diode, whatever the bias
       level. The datasheet states the ramp that was run.
     - Record `make bias-ramp` (doc/pd_records.rst, five corners): IBIAS 0 to 10 uA over 10 us from
       PD's fall with 5 pF on the line, RELB at 28 to 33 % of the final bias, follower within
       3.2 mV, VOUT 136 mV or more inside its range, settled 3.4 to 4.3 us after PD.
   * - F34
     - minor
     - The follower rows read V(SUM) - V(VREF) where RELB starts to fall, which holds the op-amp's
       offset beside a step of about -1.5 mV from the RELB edge: over 40 seeds at ss_hot the worst
       is 4.95 mV, and a part reaches the 10 mV limit at an offset 4.2 sigma from the mean.
     - The rows stay. The wakeup bench also prints the settled offset (follower_offset_mv, 30 ns
       before RELB in the 2 us late run), its drift, and each row's transient part
       (doc/notes/follower_offset.rst).
     - `make follower-spread` (doc/follower_records.rst): offset sigma 2.10 mV, transient part -1.33
       to -1.46 mV on average with about 0.10 mV sigma, drift at most 0.006 mV.
       tests/test_wakeup_deck.py.
   * - F35
     - minor
     - Stale text: F26 said the detector's floor is cut once it trips, where it runs for as long as
       PD is low, and doc/notes/bias_ready.rst gave PBIAS 2 pF, where it has 4 pF.
     - The texts follow cells/lepif_pdctl.spice and cells/lepif_bias.spice.
     - Read with this table.
   * - F36
     - minor
     - The detector's copies XDP and XDN are drawn in the power-down block with no dummies, far from
       the PBIAS leg and the NBIAS array whose units they copy.
     - XDP is drawn in the PBIAS leg's row between XMP1's fingers, on their centroid, with a dummy on
       its VDD side, and XDN's three units in the NBIAS array, whose neighbouring dummies face them
       (doc/notes/opamp_layout_matching.rst, which also gives the cascode row's centroid offset as
       drawn, 3.23 um). Dummies on rdy, nd and sd were drawn first and taken out again, because they
       left the filter's operating point to ngspice's transient fallback at the cold corners
       (doc/notes/detector_dummy_rdy.rst).
     - `signoff run signoff/opamp.toml` passes. The detector's trip over 40 seeds at tt on the
       extracted op-amp and network (`make detector-trip`, doc/notes/bias_ready.rst): the PBIAS leg
       carries 0.788 of the IBIAS diode's demand where rdy rises, sigma 0.037, 0.682 to 0.856.
   * - F37
     - serious
     - A static code cannot hold 2 % over temperature: R1 in res_high_po rises about 8 % from -40 to
       125 C while the MIM has no temperature term, so a search that trims each corner at its own
       temperature describes no part that is trimmed once at test.
     - The trim bench trims at 27 C and 1.8 V with the corner's process and passives, aiming at
       1.004 MHz to centre the drift, and then holds that code at the corner's own temperature and
       supply.
     - Own rows trim_test and trim_held (trim bench) at the five corners and six crossings:
       -0.35 to +0.82 % at the test condition and -6.10 to +3.84 % held.
   * - F38
     - serious
     - Bank switches whose gates sit at VDD couple supply ripple into SUM, and the n-wells of the
       ties sit at VDD as well.
     - Gate drivers and tie n-wells on VQ, a rail filtered from VDD by four long PMOS (2.2 MOhm at tt)
       and 3 pF, with a PMOS that ties VQ to VDD in power-down. A first rail of 1.1 MOhm and 2 pF left
       70.0 dB at code 63 at ff_cold (doc/notes/trim_quiet_rail.rst).
     - Own rows psrr_code32 and psrr_code63 (psrr bench, five corners): 78.6 and 75.7 dB at
       1 MHz at worst. Planted fault bank_driver_rail (bit 5's driver on VDD) fails psrr_code32.
   * - F39
     - serious
     - With TRIM undefined or at mid-rail in power-down the bank's input inverters draw supply
       current, and short PMOS leak about 15 nA each at ff_hot.
     - Each input gate is a NOR with PD on VDD, so PD high blocks every path from VDD whatever the
       TRIM level, and every driver and gate PMOS has L of at least 1 um. The datasheet requires the
       pins driven whenever VDD is up.
     - Own rows pd_current_code0, pd_current_code63 and pd_current_trim_mid (pdcurrent bench, ff_hot):
       0.989 uA, against 0.99 uA before the bank.
   * - F40
     - serious
     - The bank's ends move rows that hold only at code 32: at code 63 with high passives R1C1
       reaches about 300 ns, and at code 0 the f-3dB ratio at ss_hot is near 0.92.
     - The specification's rows bind at code 32, which brackets every trimmed part. Stability is held
       at every code, and the datasheet gives the wake-up and the f-3dB at codes 0 and 63.
     - Own rows phase_margin_code0 and phase_margin_code63. `make trim-records` writes the ends'
       table into the datasheet.
   * - F41
     - serious
     - Thin margin at the high codes at the cold low-supply crossing, with the switch zero close to
       the crossover.
     - Bit i's switch is 2^i units of 7/0.15 um, so every zero sits at 0.45 GHz or more, three times
       the 142 MHz crossover at ss, 1.62 V, -40 C. The bank first left 55.2 degrees at code 63 with
       3 pF there, so Rz went from 6 to 7 um (doc/notes/phase_margin_code63.rst).
     - Own rows phase_margin_code0 and phase_margin_code63 at the five corners and six crossings,
       on the drawn network: 58.2 degrees at code 63 with 3 pF at ss_cold_low, the least (`signoff
       run signoff/crossings.toml`, both cells extracted; 57.8 with the network from its schematic).
   * - F42
     - minor
     - The first bank's range was unbalanced, 3.3 % spare above the code that cold low-passive
       corners need and 12 % below the code of the hot high-passive ones.
     - Cfix is 48 units and Cu 0.199 pF, all units of 9.82 um, so code 32 gives 15.90 pF. On the
       drawn array Cfix became 44 units (section 3).
     - Trim bench on both extracted cells: the low-passive sets need code 53 and the high-passive
       sets code 12.


3 Changes made during design
----------------------------

The first circuit departs from the plan in the points below. Each was run as the table states.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - Run
   * - The PMOS legs are cut by gate clamps of PBIAS and VCP to VDD and by the footswitch of the NMOS
       leg that feeds them, not by series headswitches.
     - A headswitch in series with the 1.3 mA load would take headroom from the output swing.
     - Row pd_current: 0.99 uA at ff_hot.
   * - The release delay is timed by a pfet_01v8 of 0.42/4.0 held on by PDI into 0.45 pF, instead of
       a copy of the bias.
     - A copy of PBIAS ran several times too fast while the bias lines recovered, first from the bare
       pin (doc/notes/release_delay.rst), then with 5 pF on the line (doc/notes/release_timer.rst).
     - Own rows c1_release, wakeup_line, follower_line and range_line. RELB falls 162 ns after
       release at tt.
   * - Rz is about 940 Ohm instead of 300 Ohm, and the output stage runs at 1.5 mA.
     - 300 Ohm left 56.5 degrees at tt (doc/notes/phase_margin_rz.rst), the cold low-supply
       crossing needed more (doc/notes/phase_margin_crossing.rst), and the noise-sized mirrors and the
       3 pF load more again (doc/notes/noise_mirrors.rst), and the C1 bank at code 63 more again
       (doc/notes/phase_margin_code63.rst).
     - Row phase_margin at five corners, own rows phase_margin_ss_cold_low and phase_margin_code63.
   * - PBIAS is decoupled to VDD by 4 pF, and VCN is clamped to VDD in power-down.
     - The PBIAS undershoot kicked VOUT to 1.63 V for 2 ns at release (doc/notes/wakeup_kick.rst),
       and out of its range with 5 pF on the bias line. The 200 uA tail slowed the bias line and a
       VCN starting from VSS left the NMOS cascodes off at release (doc/notes/release_kick_vcn.rst).
     - Own rows release_kick (260 mV above VREF at worst, ss_cold, and 105 mV at tt) and range_line.
   * - The C1 switch is 64 um wide instead of 40 um.
     - 40 um left 10.8 mV on C1 at the cold low-supply crossing (doc/notes/c1_switch_crossing.rst).
     - Own row c1_release at five corners and the crossings.
   * - The VCN diode's gm/Id of 3.05 lies at the end of the tables, and the tables now reach L = 4 um.
     - The NMOS mirror needs L = 4 um for its flicker noise and VCN about 0.2 V above its old level
       (F27, F29).
     - tests/test_sizing.py holds every width to the tables. Own rows noise_100k and sat_margin.
   * - The tail and the NBIAS mirrors run at gm/Id 17 instead of 14.
     - The tail had 38 mV of saturation margin at ss_cold (doc/notes/tail_headroom.rst).
     - Own row sat_margin at five corners.
   * - Every bank unit is switched on in power-down, whatever the code.
     - At release only the bits that go off move, pulled down by their drivers to VSS, so the
       filtered rail VQ carries no load as the filter wakes. The off bits kick SUM and VOUT by tens
       of mV as they turn off, inside the follower phase.
     - Own rows range_line (115 mV at ff_hot, 136 mV before the bank) and follower_line. The model's
       release fit runs at code 63, where no bit moves (doc/notes/model_release_code.rst).
   * - The least PD pulse is 100 ns instead of 50 ns.
     - With every unit on in power-down the C1 switch empties up to 22 pF, and a 50 ns pulse left
       18.3 mV on C1 at ss_cold (doc/notes/pd_pulse_trim_bank.rst).
     - Record `make pd-glitch`, section 8 of the datasheet.
   * - Two rows' benches run apart: loop_codes holds codes 0 and 63, and wakeup_line repeats the
       5 pF run of the wakeup bench.
     - A planted fault reruns its row's whole bench at every corner, one corner after another, and
       the release-timer faults with the whole wakeup bench took 9 minutes of CI.
     - The faults check of `signoff run signoff/lepif.toml`: 234 s.
   * - Cfix is 44 units instead of 48.
     - The extraction of the drawn array adds 9.8 fF between the plates of every unit, so 48 units
       gave 16.74 pF at code 32 (doc/notes/c1_extracted_units.rst).
     - Network bench of `signoff/network.toml`: C1 = 15.906 pF at code 32 at tt, extracted.
   * - R1, R2 and C1 are measured at the macro's nets, not read from device probes.
     - An extracted network renumbers its devices. C1 is taken at 200 kHz as the capacitance between
       SUM and VOUT, so it holds every extracted coupling between the two nets.
     - benches/passives.inc, in every deck that rates a figure to R1 C1.
   * - XDP has a dummy on its VDD side only, and XDN none of its own.
     - Dummies on rdy, nd and sd left the filter's operating point to ngspice's transient fallback at
       ff_cold and ss_cold_low, and dc_gain, the settling rows and the step ratios failed there
       (doc/notes/detector_dummy_rdy.rst).
     - Rows dc_gain, settle_rise, settle_fall and the step ratios at the corners and crossings.
