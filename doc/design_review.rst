LEPIF design review
===================

1 Scope
-------

Before design, the plan of LEPIF was worked through case by case against the specification alone,
and a second reading of the plan added one more case (F1 to F13). The first circuit, with every row
met on the schematic, was then read in the same way (F14 to F18). Each finding below states the
failing case, its severity, the fix that the design carries, and the run or test that covers it.
Figures are from `signoff run signoff/lepif.toml` at the five corners, with lepif_opamp extracted
from its layout and lepif_network simulated from its schematic, unless the row says otherwise. Rows
whose part is not built yet name the item of `signoff/pending` that holds them.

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
     - Own row gbw (gbw bench, lepif_opamp alone): 221 to 288 MHz at three corners, 209 MHz at
       ss_hot and 169 MHz at ff_hot, out of reach after three attempts and open in pending. Row f3db:
       0.946 to 0.967.
   * - F2
     - serious
     - Cc and Rz move with the passive corner and 1/gm2 with temperature, so a 4 degree spread
       between tt and the corners was too little.
     - 57 degrees budgeted at every corner, with ff_cold on low passives and ff_hot on high.
     - Row phase_margin: 64.0 degrees at ff_cold, 64.7 at ss_hot, 71.1 at tt. The crossings with tt
       and low or high passives give 63.8 and 77.1 degrees (`signoff run signoff/crossings.toml`).
   * - F3
     - serious
     - A PMOS mirror at L = 0.18 um gave a mirror pole near 1 GHz and 3.6 to 4.5 mV of offset.
     - Mirrors at L = 0.28 um with W L of about 4.9 um2 per 50 uA unit, Cc of 0.9 pF.
     - Stretch row offset_sigma: 3.69 mV over 40 seeds. Row phase_margin. The gbw bench log lists the
       op-amp's poles and zeros from pz, in MHz. It runs on the op-amp alone, because pz lists the
       poles of every circuit in a deck, and the loop deck's closed filter would double them.
   * - F4
     - serious
     - With a noise gain of 10.5 a sample's offset can clip the 0.4 to 1.2 V step at 1.62 V, and a
       clipped step could still settle on its clipped level.
     - Both mirror input legs cascoded, so mirror drains match. Settling is measured against the
       part's own start level plus the ideal step.
     - Rows settle_rise_mismatch and settle_fall_mismatch: at most 4.995 R1C1 over 10 seeds at
       ss_cold and ss_hot. Own rows step_ratio_rise and step_ratio_fall: 0.9990 at worst.
   * - F5
     - serious
     - One series cascode-bias branch needed VCP above VCN, about 1.9 V, so the NMOS mirror fell into
       triode at 1.62 V.
     - Two legs, VCN from a PBIAS-fed NMOS diode and VCP from an NBIAS-fed PMOS diode.
     - Own row sat_margin (opmargin bench), run on the schematic by `signoff/schematic.toml`,
       because device probes do not survive extraction. Row dc_gain at ss_cold: 0.9993.
   * - F6
     - serious
     - An nfet_01v8 C1 switch with 0.8 V terminals was about 9 kOhm at ss_cold, and a mid-rail IBIAS
       switch did not conduct there.
     - nfet_01v8_lvt C1 switch of 40/0.15. Every power-down cut is a footswitch on VSS or a gate
       clamp to a rail.
     - Own row c1_release (wakeup bench): 5.9 mV at ss_cold, 0.6 mV at tt, 7.6 mV at the cold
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
     - `signoff run signoff/crossings.toml`: wake-up 1.30 us there, every row met (doc/crossings.rst).
   * - F10
     - minor
     - A PD pulse of a few ns empties C1, and with PD low during a supply ramp RELB fires early.
     - The datasheet states the least PD pulse, 20 ns, and that PD is held high until VDD reaches 1.62 V.
     - Records `make pd-glitch` and `make supply-ramp`, section 8 of the datasheet.
   * - F11
     - minor
     - The slew figure of 250 V/us was wrong and protected no row.
     - 2 x 100 uA / 0.9 pF = 222 V/us. The settling rows rest on GBW.
     - The model bench fits the slew at every corner, given in section 11 of the datasheet.
   * - F12
     - rejected
     - A triode MOS Rz biased from a replica cannot be biased at ss_cold and 1.62 V.
     - Rz stays in res_high_po, now about 540 Ohm, and the phase margin budget carries its spread.
     - Row phase_margin at five corners.
   * - F13
     - serious
     - The specification binds its rows with the op-amp extracted, while the plan judged them on the
       schematic only. A layout that adds 15 fF to the mirror node costs about 3 degrees, so a corner
       at 57 degrees on the schematic could ship near 54 degrees.
     - Every locked row must pass with the extracted lepif_opamp inside lepif, in the configuration
       that extracts it, and stays open until it does.
     - lepif_opamp is drawn (layout/lepif_opamp.py), DRC- and LVS-clean (`signoff run
       signoff/opamp.toml`), and every row of lepif.toml and crossings.toml runs with it extracted.
   * - F14
     - serious
     - R1 and R2 units of 1.00 um, a width that the kit does not draw, gave a gain sigma of 2.2 % of
       9.52 over 40 seeds at tt, while gain_ratio hid it.
     - Units of 2.85 x 7.52 um, R2 one unit and R1 ten (doc/notes/gain_spread.rst).
     - Own row gain_sigma (dcgain bench, 40 seeds at tt): 0.049, 0.52 % of 9.52.
   * - F15
     - serious
     - The bottom plates of C1 and Cc and the mirror-node loads were missing, and with them the
       least phase margin, at ss, 1.62 V, -40 C with low passives, fell to 53.7 degrees.
     - Loads estimated in the schematics until drawn, the output stage at 1.5 mA and Rz re-tuned to
       about 610 Ohm on the extracted op-amp (doc/notes/phase_margin_crossing.rst). Dummies kept off
       the mirror nodes (doc/notes/layout_dummies.rst).
     - Own row phase_margin_ss_cold_low in `signoff/crossings.toml`: 61.8 degrees, extracted op-amp.
   * - F16
     - serious
     - With 5 pF on the bias line the release delay, charged by a copy of PBIAS, fell to 9 to 29 ns,
       the follower was 145 mV from VREF at RELB, and VOUT left its range at ss_cold.
     - The delay is timed by a PMOS held on by PDI, whose current depends on VDD alone, and PBIAS is
       decoupled by 2 pF (doc/notes/release_timer.rst).
     - Own rows wakeup_line (1.22 us at worst), follower_line (2.9 mV) and range_line (137 mV),
       wakeup bench with 5 pF on IBIAS, five corners and the crossings.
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
     - Row pd_current: 0.76 uA at ff_hot.
   * - The release delay is timed by a pfet_01v8 of 0.42/4.0 held on by PDI into 0.45 pF, instead of
       a copy of the bias.
     - A copy of PBIAS ran several times too fast while the bias lines recovered, first from the bare
       pin (doc/notes/release_delay.rst), then with 5 pF on the line (doc/notes/release_timer.rst).
     - Own rows c1_release, wakeup_line, follower_line and range_line. RELB falls 152 ns after
       release at tt.
   * - Rz is about 610 Ohm instead of 300 Ohm, and the output stage runs at 1.5 mA.
     - 300 Ohm left 56.5 degrees at tt (doc/notes/phase_margin_rz.rst), and the cold low-supply
       crossing needed more (doc/notes/phase_margin_crossing.rst).
     - Row phase_margin at five corners, own row phase_margin_ss_cold_low.
   * - PBIAS is decoupled to VDD by 2 pF.
     - The PBIAS undershoot kicked VOUT to 1.63 V for 2 ns at release (doc/notes/wakeup_kick.rst),
       and out of its range with 5 pF on the bias line.
     - Own rows release_kick (175 mV above VREF at ff_cold, 101 mV at tt) and range_line.
   * - The C1 switch is 64 um wide instead of 40 um.
     - 40 um left 10.8 mV on C1 at the cold low-supply crossing (doc/notes/c1_switch_crossing.rst).
     - Own row c1_release at five corners and the crossings.
   * - The tail and the NBIAS mirrors run at gm/Id 17 instead of 14.
     - The tail had 38 mV of saturation margin at ss_cold (doc/notes/tail_headroom.rst).
     - Own row sat_margin at five corners.
