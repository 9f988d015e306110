Miller capacitor fault and the layout script
============================================

Symptom
-------
A planted fault that drew the Miller capacitor 12.1 um square in place of 21.1 um was meant to fail
the phase margin row. Its extraction failed instead, at every corner: the ports VDD and OUT were
shorted.

Cause
-----
The output stage's floor plan in layout/lepif_opamp.py is laid out around the capacitor that the
schematic holds. The script reads Cc's size from the SPICE line but does not re-plan the routing
around a smaller plate, and some shape then joins VDD to OUT. The shape was not traced further.

Fix
---
The circuit fault now shortens the nulling resistor (nulling_resistor_length). The script draws it
at 0.40 um and extracts, and the fault fails the phase margin at tt and ff_cold. A change of Cc
needs a new floor plan of the output stage.
