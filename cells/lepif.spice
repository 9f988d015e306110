* ============================================================================
* lepif.spice  LEPIF filter macro, top level
* ============================================================================
* The blocks come from lepif_opamp.spice and lepif_network.spice, which the
* simulation setup supplies. The C1 switch sits inside the op-amp, across
* its own INN and OUT.

.subckt lepif VDD VSS VIN VOUT VREF IBIAS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
XOPAMP   VDD VSS SUM VREF VOUT IBIAS PD   lepif_opamp
XNETWORK VIN SUM VOUT VSS VDD PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5  lepif_network
.ends lepif
