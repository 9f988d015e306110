# LEPIF

LEPIF is a first-order active RC low-pass hard macro for the channel-select baseband of a narrowband
zero-IF receiver, on SKY130 with 1.8 V devices. The input resistor R2 (1 kOhm) and the feedback network
R1 (10 kOhm) in parallel with C1 (15.9 pF) give an inverting gain of R1/(R2 + 50 Ohm) = 9.52 from a
50 Ohm source and a corner of 1/(2 pi R1 C1) = 1.00 MHz. A two-stage Miller op-amp holds the summing
node at the 0.8 V reference. The supply range is 1.62 to 1.98 V, the temperature range -40 to 125 C,
and VOUT drives a sampler of 1 to 3 pF. The input noise is 17.9 nV/rtHz at 100 kHz (tt, an estimate
from .noise) for 1.94 mA.

A power-down pin cuts every bias current, parks both stages and shorts C1. On release the op-amp first
settles as a unity-gain follower with C1 still shorted. A delay, timed by a long PMOS whose current
depends on VDD alone, then opens the C1 switch. The delay starts only when a bias-ready detector sees
the PBIAS leg carry 75 % of the current that the IBIAS diode asks of it. The detector compares two
currents that both follow IBIAS, so the release waits until the PBIAS leg has caught up with the IBIAS
diode, whatever the bias level, and the filter starts from VREF with C1 empty however late the bias
arrives and however long the bias lines take to recover. The release does not wait for the full bias.
With IBIAS ramping from 0 to 10 uA over 10 us after PD falls, C1 opens at 28 to 33 % of the final bias
with the follower within 3.2 mV of VREF (`make bias-ramp`, doc/pd_records.rst, run on the extracted
op-amp before the detector's copies moved and with the network from its schematic).

C1 is a fixed part Cfix and a six-bit binary bank of equal MIM units, set by six static pins
TRIM<5:0>, so that C1 = Cfix + code x Cu with Cfix = 44 Cu = 9.21 pF and Cu = 0.209 pF on the
extracted array (0.199 pF of MIM and 9.8 fF that the extraction adds beside each unit). Code 32 gives
the specification's 15.9 pF, and every row of the specification is held there. Untrimmed, the corner runs
from 0.71 MHz (ff, 125 C, high passives) to 1.31 MHz (ss, 1.62 V, -40 C, low passives) in the ac
runs of lepif.toml and crossings.toml. A test program finds the code once, at 27 C and 1.8 V, which
brings the corner within 2 % of 1.00 MHz, and the same code holds it within 7 % at the corner's own
temperature and supply, at the five corners and six crossings run. The bank's switch drivers run on a
rail filtered from VDD, so that the supply rejection holds at codes 32 and 63, the codes run.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, electrical characteristics,
noise, trim, power-down rules and the model's use.

## 1 Block diagram

lepif_opamp and lepif_network are drawn, each in its own layout, and every row runs on both
extractions. The macro lepif, which places the two, is not drawn yet.

```
            +------------------------- lepif -----------------------------+
            |                 +---------------- lepif_opamp ---------+    |
   VIN --R2-+--+--------------|-INN   lepif_ota --> lepif_stage2 -----|-+--+-- VOUT
            |  +--R1--+       |       (B = 1, cascoded) (CS, Cc + Rz) | |  |
            |  +--C1--+-------|---------------------------------------|-+  |
   VREF ----|-----------------|-INP                                  |    |
   IBIAS ---|-----------------|-lepif_bias (mirrors, cascode bias)   |    |
   PD ------|-----------------|-lepif_pdctl (PD buffer, bias-ready   |    |
            |                 |             release, C1 switch)      |    |
            |                 +--------------------------------------+    |
            |  lepif_network: R2, R1, and C1 as Cfix + a six-bit bank     |
   TRIM<5:0>|--> lepif_trim: the bank's switches and their drivers        |
            +-------------------------------------------------------------+
```

Each block is one hand-written SPICE subcircuit a file in `cells/`, except lepif_network, whose
regular netlist of 107 capacitor units is written by `cells/lepif_network.py` beside it. The blocks
are listed in the following table.

| Cell            | Contents                                                                                   |
|-----------------|--------------------------------------------------------------------------------------------|
| lepif_bias      | IBIAS diode, PBIAS leg with 4 pF to VDD, VCP leg fed from NBIAS, VCN leg fed from PBIAS, footswitches, clamps |
| lepif_ota       | nfet_01v8_lvt pair at 100 uA a side, cascoded PMOS mirrors with B = 1, cascoded NMOS 1:1 mirror of L = 4 um, OUT1 park |
| lepif_stage2    | nfet_01v8 common source at 1.5 mA, pfet_01v8 load, Cc 0.9 pF (MIM) with Rz near 940 Ohm (res_high_po) |
| lepif_pdctl     | PD buffer, bias-ready detector, release timer (pfet_01v8 0.42/4.0 into 0.45 pF), RELB driver, nfet_01v8_lvt C1 switch 64/0.15 |
| lepif_opamp     | The four blocks above, the drawn unit                                                     |
| lepif_network   | R2 and R1 as eleven equal res_high_po units of 2.85 x 7.52 um, C1 as Cfix (44 units) and a six-bit bank (63 units) of cap_mim_m3_1 of 9.82 um, bottom plates on OUT, and lepif_trim |
| lepif_trim      | Six nfet_01v8_lvt bank switches (2^i units of 7/0.15), transmission gates that tie an off unit to OUT, NOR input gates with PD, long-channel drivers on the filtered rail VQ |
| lepif           | lepif_opamp and lepif_network, the macro, with pins TRIM0 to TRIM5                          |

## 2 Results

Every figure below comes from `signoff run signoff/lepif.toml` at the five corners of the
specification, with lepif_opamp and lepif_network both simulated from their extracted layouts,
unless the table says otherwise. Every row of the specification runs at code 32. The
tt column is the typical corner, and the last two columns give the worst value over the five corners
and where it occurs.

| Figure                                   | Bench     | tt        | Worst     | At       | Limit            |
|------------------------------------------|-----------|-----------|-----------|----------|------------------|
| Function error, two tones (%)            | function  | 0.80      | 1.07      | ss_hot   | 3 max            |
| DC gain over R1/(R2 + 50 Ohm)            | dcgain    | 0.9996    | 0.9995    | ff_hot   | 0.99 to 1.01     |
| f-3dB times 2 pi R1 C1                   | ac        | 0.959     | 0.946     | ss_hot   | 0.92 to 1.08     |
| Settling to 1 % of the step (8 mV), rising 0.8 V step (R1C1) | step      | 4.85      | 4.94      | ss_hot   | 5.5 max          |
| Settling to 1 % of the step (8 mV), falling 0.8 V step (R1C1) | step      | 4.85      | 4.94      | ss_hot   | 5.5 max          |
| Phase margin, 2 pF, least of three levels (deg) | loop | 70.5   | 65.2      | ss_hot   | 55 min           |
| Wake-up, 40 mV held (us)                 | wakeup    | 0.93      | 1.25      | ss_cold  | 2 max            |
| Active current I(VDD) + I(IBIAS) (mA)    | active    | 1.94      |           |          | 2.5 max, tt      |
| Powered-down current (uA)                | pdcurrent | 0.001     | 0.99      | ff_hot   | 5 max            |
| Input offset sigma, 40 seeds (mV)        | offset    | 2.51      |           |          | 5 max, stretch   |
| THD, 100 kHz, 0.8 Vpp (dB), transistors only | thd   | -91.4     |           |          | -50 max, stretch |
| Model f-3dB over transistor f-3dB        | model     | 1.0007    | 1.0009    | ff_cold  | 0.97 to 1.03     |
| Phase margin, 1 pF (deg)                 | loop      | 73.9      | 68.5      | ss_hot   | 55 min (own)     |
| Phase margin, 3 pF (deg)                 | loop      | 67.1      | 61.9      | ff_cold  | 55 min (own)     |
| Input noise at 100 kHz (nV/rtHz), .noise | noise     | 17.9      |           |          | 20 max (own), tt |
| Active current against the budget (mA)   | active    | 1.94      |           |          | 2.0 max (own), tt |
| GBW of lepif_opamp at 10 MHz (MHz)       | gbw       | 219       | 166       | ff_hot   | 220 min (plan)   |
| Gain sigma, 40 seeds                     | dcgain    | 0.052     |           |          | 0.0666 max (own) |
| Extracted capacitance, SUM to VSS (fF)   | netcap    | 32.5      |           |          | 60 max (own)     |
| Extracted capacitance, VOUT to VSS (fF)  | netcap    | 236       |           |          | 280 max (own)    |
| Voltage on C1 at release (mV)            | wakeup    | 0.72      | 6.0       | ss_cold  | 10 max (own)     |
| VOUT kick above VREF at release (mV)     | wakeup    | 107       | 245       | ss_cold  | 500 max (own)    |
| Wake-up, 5 pF on IBIAS (us)              | wakeup_line | 0.94    | 1.25      | ss_cold  | 2 max (own)      |
| Follower error at RELB, 5 pF (mV)        | wakeup_line | 1.8     | 1.8       | tt       | 10 max (own)     |
| VOUT inside its range, 5 pF (mV)         | wakeup_line | 139     | 107       | ff_hot   | 0 min (own)      |
| Wake-up from a bias 0.4 us late (us)     | wakeup    | 1.40      | 1.74      | ss_cold  | 2 max (own)      |
| Follower error at RELB, bias 0.4 us late (mV) | wakeup | 1.7    | 2.4       | ff_hot   | 10 max (own)     |
| Wake-up from a bias 2 us late (us)       | wakeup    | 1.40      | 1.74      | ss_cold  | 2 max (own)      |
| Follower error at RELB, bias 2 us late (mV) | wakeup | 2.1      | 2.4       | ff_hot   | 10 max (own)     |
| VOUT inside its range, late bias (mV)    | wakeup    | 139       | 136       | ff_hot   | 0 min (own)      |
| Least saturation margin (mV), schematic  | opmargin  | 97        | 55        | ss_hot   | 50 min (own)     |
| Open-loop DC gain of lepif_opamp (dB)    | gbw       | 90.4      | 87.0      | ff_hot   | 70 min (own)     |
| Model's fitted DC gain, filter load (dB) | model     | 89.2      | 86.1      | ff_hot   | 70 min (own)     |
| Trimmed f-3dB from 1.00 MHz at 27 C, 1.8 V (%) | trim | +0.96   | +0.96     | tt       | -2 to 2 (own)    |
| The same code at the corner's condition (%) | trim   | +0.96     | -5.74     | ff_hot   | -7 to 7 (own)    |
| Phase margin at code 0, 1 to 3 pF (deg)  | loop_codes | 69.7     | 64.8      | ff_cold  | 55 min (own)     |
| Phase margin at code 63, 1 to 3 pF (deg) | loop_codes | 66.1     | 60.4      | ss_hot   | 55 min (own)     |
| PSRR at 1 MHz, code 32 (dB)              | psrr      | 80.1      | 78.5      | ff_cold  | 70 min (own)     |
| PSRR at 1 MHz, code 63 (dB)              | psrr      | 77.7      | 75.7      | ff_cold  | 70 min (own)     |
| Powered-down current, codes 0 and 63 and TRIM at VDD / 2 (uA) | pdcurrent | | 0.99 | ff_hot | 1.2 max (own) |
| Model f-3dB ratio at codes 0 and 63      | model     | 1.0015    | 1.0021    | ss_hot   | 0.97 to 1.03 (own) |

The settling rows also hold over 10 mismatch seeds at ss_cold and ss_hot (4.943 R1C1 at most). The
wake-up rows with a late bias time the settling from the bias's arrival, with 5 pF on the bias line.
The saturation margin needs device probes, which extraction renumbers, so `signoff run
signoff/schematic.toml` takes it from the schematic, and its worst is given over all eleven corners
and crossings of that configuration. The open-loop DC gain is the own row of `signoff run
signoff/opamp.toml`, on the extracted op-amp alone. The noise figure is an estimate from .noise with
the bench's source and VREF feed made noiseless. The THD figure leaves out the resistors' own
distortion, because the kit's ngspice model of res_high_po carries no voltage coefficient.

The trim bench finds the code at 27 C and 1.8 V with the corner's process and passives, aiming at
1.004 MHz, and then holds that code at the corner's own temperature and supply. Codes 12, 28 and 53
serve the high, typical and low passive sets. The datasheet's section 9 gives the code and both errors
for every process and passive set run, and the wake-up and f-3dB at the bank's ends, which are a choice
of bandwidth and not held to the specification's rows (at code 0 the f-3dB ratio at ss_hot is 0.913).

The crossings of the ranges (ss at 1.62 V with -40 C and low passives or 125 C and high passives, ff at
1.62 V at -40 C and 125 C, tt with low and with high passives) are held to every row of the filter,
the load-range margins, the wake-up rows, the trim rows and the margins at codes 0 and 63 by `signoff
run signoff/crossings.toml`, again with both cells extracted. Every row is met there. The least phase
margin, 63.0 degrees at ss, 1.62 V, -40 C with low passives, is held to its 57 degree budget, 3 pF
leaves 59.4 degrees there, and code 63 with 3 pF 58.2 degrees. The trimmed corner held at the
crossings' own conditions stays within -5.81 and +3.70 %. `make crossings` writes the figures to
`doc/crossings.rst`.

One budget of the plan is missed. The GBW is 166 MHz at ff_hot, 205 MHz at ss_hot and 217 to
219 MHz at ss_cold and tt against the 220 MHz floor, which three recorded attempts could not reach
without losing the phase margin at ff_cold (doc/notes/gbw_ff_hot.rst), while the f3db row that the
floor protects is met at every corner and crossing. `signoff/pending` lists it as out of reach, so
`signoff run signoff/lepif.toml` ends in SIGNOFF OPEN and nothing is signed off. Those three attempts
were made on the previous first stage, and the review item F31 that asks for three on today's
op-amp is listed in `signoff/pending` too. The other four configurations end in SIGNOFF PASS.
`signoff/pending` also lists the macro's layout, which is not drawn yet.

Seven planted faults, each a patch in `tests/faults/` that the faults check applies to a copy, are
caught: a short VCP diode (the model's fitted DC gain falls under 70 dB), a short nulling resistor
(phase margin), the release timer drawn at L = 0.40 um and at L = 0.15 um (follower error at release
with 5 pF on IBIAS), the gate driver of bank bit 5 taking its source from VDD instead of the filtered
rail, in the netlist and the drawing alike (PSRR at code 32 falls to 51.8 to 55.4 dB in the psrr
bench on a patched copy, both cells extracted), all in
`signoff/lepif.toml`, an input-pair gate on the wrong net in the op-amp's layout script (LVS in
`signoff/opamp.toml`), and bit 4's row of the C1 array wired to bit 5's switch in the network's
layout script (LVS in `signoff/network.toml`).

The plots below come from the same benches with the extracted op-amp and the network from its
schematic (`make plots`); they were made before the network was drawn and have not been renewed.

![Filter response](doc/ac_corners.png)
![Steps](doc/step_tt.png)
![Wake-up](doc/wakeup_tt.png)
![Loop gain](doc/loop_tt.png)

## 3 Layout

Two klayout.db scripts run by `make layout` draw the leaf cells, `layout/lepif_opamp.py` into
`build/gds/lepif_opamp.gds` and `layout/lepif_network.py` into `build/gds/lepif_network.gds`. The
network's script places lepif_trim, which `layout/lepif_trim.py` draws. The scripts share the
device, tap, via and wire helpers of `layout/devices.py` and read every width, length and unit count
from the cells' SPICE lines, so that a re-size is a re-run.

In lepif_opamp the blocks sit side by side under a channel of met4 tracks, one a net, where every
port is labelled. The bias block holds the NBIAS array (the reference diode, the bias legs, the OTA's
tail and the detector's sink XDN, 57 units of 5.24/1.0 in two rows, the upper one the lower turned by
180 degrees) with dummies, its footswitches, the pfet legs with the detector's source XDP between
XMP1's two halves, the clamps in one n ring, and the 44.7 um PBIAS capacitor beside them. In the OTA
the NMOS 1:1 mirror is one row along the bottom, ABBAABBA with two dummies a side. Above it the input
pair's common-centroid cross-quad (two rows of 16 fingers) sits with dummies in its own guard ring,
under the park switch and the NMOS cascodes, and beside them the PMOS cascodes and the 1:1 PMOS mirror
share one n ring. The mirror row puts XM3 and XM4, and likewise XM5 and XM6, at mirrored places, with
every device's centroid in the middle of the row. No dummy sits on d1, d2, n6, OUT1 or the
detector's nodes rdy, nd and sd. The output stage's load is 75 units of the PBIAS leg's 20 uA unit.
The cell is 244.7 x 80.8 um, 19,775 um2.

In lepif_network R2 sits in the middle of one row of eleven equal res_high_po units with a dummy at
each end, in a p-tap guard ring, R1's links join neighbouring heads on met1, and the link across R2
runs on met2. C1 is one array of 7 x 16 MIM places on one met3 bottom plate on OUT: three rows of
Cfix, two of bit 5, one of bit 4 and one of bits 0 to 3, with five dummy units. Units of one net join
on met4, and SUM drops from R2 onto its rows. lepif_trim is a 41 x 82 um column west of the array, its
switches facing the rows and its 3 pF quiet-rail capacitor above its logic, joined to the array by a
met3 channel with a track a net. The cell is 231.9 x 100.8 um, 23,370 um2. The extracted capacitance
on SUM and VOUT is given in the datasheet's section 11.

`signoff run signoff/opamp.toml` and `signoff run signoff/network.toml` find the cells clean in the
kit's KLayout deck and in Magic's full rules (antenna and density rules are not run), match them to
their schematics with Magic and netgen, and extract them with capacitance only.

![Layout of lepif_opamp](doc/layout.png)
![Layout of lepif_network](doc/layout_network.png)

## 4 Use

The commands below serve everyday work.

| Command          | What it does                                                                          |
|------------------|---------------------------------------------------------------------------------------|
| `make`           | Builds the gm/Id tables and the layout, and runs the function bench at the typical corner |
| `make test`      | Builds the tables and the layout, runs pytest, prints `signoff/pending` and runs `signoff run` on every configuration |
| `make layout`    | Writes `build/gds/lepif_opamp.gds` and `build/gds/lepif_network.gds`                  |
| `make model`     | Compiles `model/lepif_opamp.va` with OpenVAF into `build/model/lepif_opamp.osdi`      |
| `make crossings` | Runs the crossings configuration and writes `doc/crossings.rst`                       |
| `make plots`     | Renews the plots and the layout picture in `doc/`                                     |
| `make datasheet` | Runs `signoff/lepif.toml`, the active, noise and PSRR benches, and writes the datasheet's tables |
| `make pd-glitch`, `make supply-ramp`, `make bias-ramp` | Power-down records at the five corners, written to `doc/pd_records.rst` |
| `make follower-spread` | The follower's offset and transient parts over 40 seeds at ss_hot, in `doc/follower_records.rst` |
| `make trim-records` | The bank's ends at the five corners and the off switches' offset, with the trim table, in `doc/datasheet_trim.rst` |
| `make model-records` | Two-tone, wake-up and step records on the model at tt, in `doc/model_records.rst` |
| `make detector-trip` | The bias-ready detector's trip over 40 seeds at tt on both extracted cells, given in `doc/notes/bias_ready.rst` |

`python3 -m lepif.gmid lookup nfet_01v8_lvt 15 1.0 50u` reads a width from the tables while sizing,
and `signoff sim signoff/lepif.toml BENCH --corner tt` runs one bench at one corner.

The sign-off configurations are listed in the following table.

| Configuration            | Kind   | Holds                                                                 |
|--------------------------|--------|-----------------------------------------------------------------------|
| `signoff/lepif.toml`     | models | Every locked row and the own rows, with both cells extracted          |
| `signoff/opamp.toml`     | analog | DRC, LVS and extraction of lepif_opamp, and its open-loop DC gain       |
| `signoff/network.toml`   | analog | DRC, LVS and extraction of lepif_network, and its R1/R2 ratio           |
| `signoff/crossings.toml` | models | The rows of the filter at the six crossings, with both cells extracted |
| `signoff/schematic.toml` | models | The saturation margin, which needs device probes, on the schematic      |

`signoff/benches.toml` holds the cells and benches that the three models configurations share.

## 5 Design flow

Every MOS line in `cells/` carries its gm/Id, its drain current and the table's Id/W beside it, with the
number of equal fingers that the layout draws (`units N`), and `tests/test_sizing.py` holds each width
to the tables within 5 %. The tables are written by `python3 -m lepif.gmid` from ngspice sweeps of
nfet_01v8, nfet_01v8_lvt and pfet_01v8 at tt and 27 C. Switches and logic are marked as such with their
reason. The benches in `benches/` are plain ngspice decks around a shared fixture (50 Ohm source, 2 pF
load, VREF, PD and TRIM<5:0> through 1 kOhm, IBIAS from a pfet_01v8 mirror), and `lepif/post.py`
turns each run folder into figures with the measurements of `lepif/measure.py`. The fixture sets the
trim code from one parameter, `code` (32 unless a bench alters it), and a deck moves to another code
with `alterparam code` and `reset`. R1, R2 and C1 are measured in each run at the macro's nets
(`benches/passives.inc`): R2 and R1 from two DC points of the source current, and C1 from one AC point
at 200 kHz as the capacitance between SUM and VOUT, extracted couplings included. The schematics
carry no wire-load estimates, since the extraction of the drawn cells gives them.

The Verilog-A model in `model/` is fitted at each corner by the command bench `model`
(`lepif/model_bench.py`), which runs the decks of `benches/model/` on the extracted cells, fits the
parameters with `lepif/fit.py`, and compares the filter's -3 dB frequency on the model and on the
transistors at codes 32, 0 and 63. `tests/test_fit.py` checks the fit on synthetic responses with
known poles, slopes, limits and delays.

The trim search is the command bench `trim` (`lepif/trim_bench.py`). It moves the corner's process and
passives to 27 C and 1.8 V, bisects the code on the filter's -3 dB frequency in six runs, checks the
codes beside the one found, and runs the code found at the corner's own temperature and supply. Every
run reads back its code, temperature and supply. `tests/test_trim.py` checks the search on synthetic
responses.

LEPIF holds no synthesisable logic. The power-down control is a transistor-level buffer, timer and
switch driver, judged by the wakeup, pd_current, function and c1_release rows, and the trim pins enter
static NOR gates and drivers, judged by the trim, loop_codes, psrr and pd_current rows at their codes,
so the sign-off's logic checks and an OpenROAD flow have nothing to run on.

## 6 Tools

The project needs ngspice 45, Python 3.11 with numpy and pytest, KLayout's Python module (under
`$PYTHON_EXE`), Magic and netgen, OpenVAF, the sky130A PDK under `$PDK_ROOT`, and the sign-off command
`signoff`, which judges every row against the limits of its configuration. The last line of `signoff
run` is its verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs what is missing and runs
`make test`. OpenVAF has no Debian package, so `.ci/run` stops if it is missing. The plots and
the model records need matplotlib.
