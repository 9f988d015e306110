Release fit with the C1 bank
============================

Symptom
-------
Once C1 became Cfix and the six-bit bank, the model bench's release fit stopped settling at tt.
After eight rounds the model's follower time stayed at 3.17 ns against 10.78 ns on the
extracted op-amp, while the bias ramp had been pushed to 92 ns.

Cause
-----
Every bank unit is on in power-down. At code 32 bits 0 to 4 turn off within a few nanoseconds of
the PD edge, and their switches kick SUM, and VOUT with it through the shorted C1, down by about
50 mV. The transistors' own start-up swings VOUT further and later (0.64 V, then 0.90 V), so their
follower time is still read after that swing. The model's output barely moves before its bias
ramps up, so the network's kick alone crossed the half-way level, and no bias ramp could move that
crossing. The transistors give the same 10.8 ns at code 63, where no bank bit changes at release.

Fix
---
benches/model/release.inc runs at code 63 (alterparam and reset) and prints the code read from the
TRIM pins, which lepif.model_bench checks on both runs. The first guess of the release delay now
subtracts ln 2 R1 C1 at code 63 (153 ns). At tt the fit settles with a bias ramp of 12.1 ns and a
release delay of 154 ns, from `signoff sim signoff/lepif.toml model --corner tt` on the extracted
op-amp with the schematic network.

At ff_hot the extracted op-amp's output lingers near the half-way level for about 5 ns after its
overshoot, so its follower time moves with the simulator's time steps. The sign-off run gave
11.3 ns, and reruns of the same deck with other ngspice settings gave 6.1 and 10.7 ns. The fitted
bias ramp there is 12.3 ns, against 5.8 ns with the old ten-unit C1. The release fit has no row,
and the model records run at tt, where the follower time is 10.8 ns in every run.
