# Trim search test cases

`code11_test.log` is the ngspice 45 log of one test-condition run of the trim bench, `signoff sim
signoff/lepif.toml trim --corner ss_cold`, kept exactly as written. Its header sets -40 C and 1.62 V,
and the run's override brings it to 27 C and 1.8 V at code 11.
