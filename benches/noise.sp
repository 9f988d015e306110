LEPIF noise: output and input-referred noise of the filter
* ============================================================================
* noise.sp  small-signal noise from VOUT referred to VS
* ============================================================================
* Figures are an estimate from .noise at the operating point. The plain names
* are the macro alone: the fixture's RS (50 Ohm) and RREF (1 kOhm on VREF)
* are made noiseless for them. RREF is not negligible, because its noise
* reaches VOUT through the noise gain of 10.5 and is about 1.1 times R2's
* share. The *_fixture names keep both resistors noisy. The control block
* selects the sparse solver, because ngspice runs no .noise with KLU.

.include fixture.inc
.include passives.inc

VS     vsrc   0      dc 0.8 ac 1
VP     pdsrc  0      dc 0

XDUT   vdd 0 vin vout vref ibias pd trim0 trim1 trim2 trim3 trim4 trim5  lepif

.control
option sparse
set wr_singlescale
set wr_vecnames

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
