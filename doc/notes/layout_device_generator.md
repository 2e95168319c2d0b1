# Kit device cells needed repairs before the line passed DRC

The first array drawn from the kit's Magic device generators (nfet_01v8 and pfet_01v8, 2026-12-25)
gave 4305 violations in Magic's full DRC style. Four causes were found, each on every unit.

## 1 Guard ring contacts on four sides

With metal1 contacts asked for on all four sides of the guard ring, the generator's contact rows meet at
the corners and break mcon.1 and mcon.2 (16 violations in each device cell alone). The ring is now
contacted on its top and bottom sides only, which is all the supply rails and the ring bridges use.

## 2 Gate pads under the metal1 minimum area

Each poly contact pad has 0.067 um2 of metal1 against 0.083 um2 (met1.6). A metal1 patch of
0.26 by 0.32 um is painted on every pad, used or not, clear of the source and drain strips.

## 3 Alternate gate contacts at minimum length

Below L = 0.26 um the generator contacts the fingers of a multi-finger device at alternate ends, so
the fingers are not joined. A poly bar above the diffusion joins them. Painted in the unit cell over
the device cell's contact, it gave "can't overlap between subcells" and, cut short of the contact,
poly notches under 0.21 um. The bar is therefore painted inside the generated device cell and the
contacts are painted again over it.

## 4 Cells placed by their fixed bounding box

Magic's getcell aligns a generated cell's FIXED_BBOX, which lies 0.265 um inside its wells, not its
drawn bounding box. Every device sat 0.265 um down and left of its planned place and every via
missed its strip. Devices are now placed by FIXED_BBOX, and the unit cell carries its own FIXED_BBOX
of one pitch, so the units abut exactly.

After these repairs, and the change in the note "Tap jumpers of neighbouring units overlapped", both Magic's full
rules and the kit's KLayout deck report no violation (`signoff run signoff/delay_line.toml`,
2026-12-25).
