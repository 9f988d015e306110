Known waveforms for the detector_trip deck's measure lines
* ============================================================================
* trip.cir  known waveforms for the detector_trip deck's measure lines
* ============================================================================
* The test puts the deck's lines from its tran down to its prints in place of
* the marker line. rdy rises through 0.225 V at 1.05 us, where PBIAS sits
* 15 mV over its settled 0.68 V and IBIAS 7.5 mV under its settled 0.66 V.
* Hold falls through 0.9 V at 1.1 us, where the two are 10 mV and 5 mV off.
* At 3 us PBIAS steps up by 33 mV and IBIAS down by 17 mV.

VDD    vdd    0      1.8
VIB    ibias  0      pwl(0 0.145 0.6u 0.145 1u 0.65 1.2u 0.66 3u 0.66 3.001u 0.643 4u 0.643)

.subckt known_pdctl
VRDY   rdy    0      pwl(0 0 1.04u 0 1.06u 0.45 1.2u 1.8 4u 1.8)
VHOLD  hold   0      pwl(0 1.8 1.09u 1.8 1.11u 0 4u 0)
.ends known_pdctl

.subckt known_opamp
VPB    pbias  0      pwl(0 1.8 0.8u 1.8 1u 0.7 1.2u 0.68 3u 0.68 3.001u 0.713 4u 0.713)
XPDCTL known_pdctl
.ends known_opamp

XOPAMP known_opamp

.control
* MEASURE LINES
quit
.endc
.end
