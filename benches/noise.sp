LEPIF noise: output and input-referred noise of the filter
* ============================================================================
* noise.sp  small-signal noise from VOUT referred to VS
* ============================================================================
* Figures are an estimate from .noise at the operating point. The plain names
* are the macro alone: the fixture's RS (50 Ohm) and RREF (1 kOhm on VREF)
* are made noiseless for them. RREF is not negligible, because its noise
* reaches VOUT through the noise gain of 10.5 and is about 1.1 times R2's
* share. The *_fixture names keep both resistors noisy. Leave KLU unset,
* because it breaks .noise.

.include fixture.inc
.include passives.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
set wr_singlescale
set wr_vecnames
set r1 = "$&r1_ohm"
set r2 = "$&r2_ohm"

* thermal noise of the poly resistors at 10 kHz
* Every res_high_po unit is a body and a head resistor. The sum of their
* contributions, with RS and RREF, is compared with 4kT R1 + G^2 4kT (R2 +
* 50) + N^2 4kT RREF, where G = R1/(R2 + 50) and N = 1 + G. At tt with the
* extracted op-amp (signoff sim signoff/lepif.toml noise --corner tt), the
* resistors give 59.79 nV/rtHz at VOUT against 59.83 by hand. The total of
* 1227 nV/rtHz leaves 116 nV/rtHz at the op-amp's input. The schematic's
* device list puts most of it in flicker noise of the OTA's NMOS mirror
* (XM7, XM8).
noise v(vout) vs dec 10 10k 20k 1
setplot previous
let kt = boltz * (@rs[temp] + 273.15)
let gain = $r1 / ($r2 + 50)
let hand = 4 * kt * ($r1 + gain^2 * ($r2 + 50) + (1 + gain)^2 * 1000)
let sim = onoise_rs^2 + onoise_rref^2 + onoise_r.xdut.xnetwork.xr2.rbody^2 + onoise_r.xdut.xnetwork.xr2.rhead^2
foreach unit a b c d e f g h i j
  let sim = sim + onoise_r.xdut.xnetwork.xr1{$unit}.rbody^2 + onoise_r.xdut.xnetwork.xr1{$unit}.rhead^2
end
let resistor_noise_ratio = sim[0] / hand
let vn_resistors_10k_nv = sqrt(sim[0]) * 1e9
let vn_hand_10k_nv = sqrt(hand) * 1e9
let vn_total_10k_nv = onoise_spectrum[0] * 1e9
let vn_opamp_10k_nv = sqrt(onoise_spectrum[0]^2 - sim[0]) / (1 + gain) * 1e9
let vn_ref_10k_nv = onoise_rref[0] * 1e9
print resistor_noise_ratio vn_resistors_10k_nv vn_hand_10k_nv vn_total_10k_nv vn_opamp_10k_nv vn_ref_10k_nv

* with the fixture's resistors
* points 100 and 150 are 100 kHz and 1 MHz at 50 a decade from 1 kHz
noise v(vout) vs dec 50 1k 100meg
setplot previous
let vn_in_100k_nv_fixture = inoise_spectrum[100] * 1e9
let vn_in_1meg_nv_fixture = inoise_spectrum[150] * 1e9
print vn_in_100k_nv_fixture vn_in_1meg_nv_fixture
wrdata noise_fixture.txt onoise_spectrum inoise_spectrum
noise v(vout) vs dec 50 1k 10meg
let vn_out_uv_fixture = onoise_total * 1e6
print vn_out_uv_fixture
noise v(vout) vs dec 50 1k 1meg
let vn_in_uv_fixture = inoise_total * 1e6
print vn_in_uv_fixture

* macro alone
alter rs noisy = 0
alter rref noisy = 0
noise v(vout) vs dec 50 1k 100meg
setplot previous
let vn_in_100k_nv = inoise_spectrum[100] * 1e9
let vn_in_1meg_nv = inoise_spectrum[150] * 1e9
let vn_out_100k_nv = onoise_spectrum[100] * 1e9
let vn_out_1meg_nv = onoise_spectrum[150] * 1e9
print vn_in_100k_nv vn_in_1meg_nv vn_out_100k_nv vn_out_1meg_nv
wrdata noise.txt onoise_spectrum inoise_spectrum
noise v(vout) vs dec 50 1k 10meg
let vn_out_uv = onoise_total * 1e6
print vn_out_uv
noise v(vout) vs dec 50 1k 1meg
let vn_in_uv = inoise_total * 1e6
print vn_in_uv
noise v(vout) vs dec 50 10k 1meg
let vn_in_10k_1meg_uv = inoise_total * 1e6
print vn_in_10k_1meg_uv

* contributors at 100 kHz, macro alone
* One point with a summary gives every noise source of every device, which
* post.py ranks by device. At a single frequency ngspice warns and writes no
* integrated plot, so the spectral plot stays current without setplot.
noise v(vout) vs dec 1 100k 100k 1
print all > noise_devices.txt
.endc
