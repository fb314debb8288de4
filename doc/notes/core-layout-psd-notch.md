# pSD notches between PMOS fingers

Single-finger PMOS PCells placed 0.6 um apart leave 0.24 um between their own
pSD shapes, and the kit's deck reported 44 pSD.b errors (minimum space 0.31 um)
on the first cut of the core layout (`signoff run signoff/tekcmp_core.toml
--only drc,lvs`). Each PMOS group is now covered by one pSD rectangle that
spans the whole segment, so the space between fingers stays at 0.6 um.
