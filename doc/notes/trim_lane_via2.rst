Via2 enclosure at the ends of the TRIM lanes
============================================

Symptom
-------
The first drawing of lepif_trim (`layout/lepif_trim.py`) matched its schematic and extracted, but
failed m3.4 in the kit's KLayout deck six times and met3.4 in Magic's rules eight times, once at the
top of each TRIM lane.

Cause
-----
Each TRIM pad reaches its NOR gates on a met3 lane that ends on a met2 track, where a single via2
joins the two. The lane was cut off at the track's upper edge, 0.16 um above the centre of the
0.2 um via2, which left 0.06 um of met3 over the cut against the 0.065 um that the rule asks.

Fix
---
Every lane that ends on a via2 now runs 0.2 um past the cut's centre, so 0.1 um of met3 covers it. Both
decks were then clean, and LVS matched 74 devices and 17 ports.
