Drawn core against the kit's rules
==================================

The first GDS of the core matched its schematic but broke about 3,600 of the
kit's rules in KLayout's deck (`signoff run signoff/tnull_core.toml --only
drc,lvs` on that layout).

Cause
-----

- The kit's transistor generator puts a gate contact on every finger. At the
  pairs' 0.57 um finger pitch and 0.13 um length, neighbouring contacts' Metal1
  and Via1 lie closer than the rules allow.
- Its source and drain pads on 0.15 and 0.3 um fingers are smaller than the
  minimum Metal1 and Metal2 areas, and so were the script's first via stacks.
- Vias placed at the end of 0.2 um stubs had no end cap.
- The generator's guard ring around the switches' PMOS left too little pSD around
  their gates.
- The switches and the tail rows lay more than 20 um from a substrate tie.
- Magic writes the rhigh and rppd resistors without EXTBlock, and rhigh without
  nSD, so LVS found no resistor.

Fix
---

- The pairs are drawn without the generator's gate contacts and joined by a poly
  strip above the diffusion, with one contact over each finger.
- Every pad is grown to the area rules by a Metal1 or Metal2 tab, and every via
  sits 0.05 um inside the end of its stub.
- The switches' PMOS share one drawn well with an ntap tied to en.
- A substrate strip runs along each tail row, and another under the switches.
- layout/resistor_layers.py adds the two layers to the resistor cells after
  Magic writes the GDS.

The core now has no DRC violation and matches its schematic.

Second drawing
--------------

The second drawing matched its schematic in `signoff extract` but failed the
LVS of `signoff run signoff/tnull_core.toml` (CI run on a clean clone): the
tail rows' sources reached vss only through their substrate strips, which the
check counts as open. Each tail row's strip now runs out to the guard ring on
Metal1, and the core passes DRC and LVS (`signoff run signoff/tnull_core.toml
--only drc,lvs`).
