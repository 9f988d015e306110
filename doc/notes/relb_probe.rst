RELB probe lost after extraction
================================

Symptom
-------
The first `signoff run signoff/lepif.toml` with lepif_opamp extracted gave no wakeup figure at any
corner: ngspice found no vector v(xdut.xopamp.xpdctl.relb), while the extracted netlist held the net
as xpdctl_relb.

Cause
-----
The wakeup deck placed the macro as lepif, whose subcircuit comes from cells/lepif.spice and is no
listed cell. The command renamed the probe of an inner net where the deck placed lepif_opamp itself
(`print v(xopamp.xpdctl.relb)` in a scratch deck gave the extracted net's value), but not through
the lepif level.

Fix
---
The wakeup deck places lepif_opamp and lepif_network itself, wired as cells/lepif.spice wires them, and
probes v(xopamp.xpdctl.relb) and v(sum).
