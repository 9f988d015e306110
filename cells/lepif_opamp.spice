* ============================================================================
* lepif_opamp.spice  two-stage Miller op-amp with power-down
* ============================================================================

.include lepif_bias.spice
.include lepif_ota.spice
.include lepif_stage2.spice
.include lepif_pdctl.spice

.subckt lepif_opamp VDD VSS INN INP OUT IBIAS PD
XBIAS   VDD VSS IBIAS PBIAS VCN VCP PDI PDB            lepif_bias
XOTA    VDD VSS INN INP OUT1 IBIAS VCN VCP PDI PDB     lepif_ota
XSTAGE2 VDD VSS OUT1 OUT PBIAS                         lepif_stage2
XPDCTL  VDD VSS PD PDI PDB INN OUT PBIAS IBIAS         lepif_pdctl
.ends lepif_opamp
