# Substrate rings with edges 0.24 um apart

The first build of the core with the pair at 4 x 48/0.75 (six fingers of 8 um a unit) matched the
schematic but failed DRC (`signoff run signoff/ota.toml --only drc,lvs,pex`, 2026-12-25):

- licon.2 and ct.2 in KLayout, licon.2 and mcon.2 in Magic, at (-15.72, 2.55) and (-15.72, 14.6)
- via2.5 in KLayout and via2.4a in Magic at (21.0, 12.0)

## Cause

- The wider pair put its ring's left edge at x = -15.84, while the tail ring and the cascode ring
  kept theirs at -15.6. Where the edges ran side by side, the contact strips of the two rings were
  0.07 um apart, and each got its own cuts, closer than 0.17 um (licon) and 0.19 um (mcon). Rings
  that share an edge on one centre line merge into one strip and pass.
- The track from MTCB's drains on y = 12.0 stopped at its last stripe, 0.11 um short of the via2 of
  the cb trunk at x = 21.0, so the via had no metal2 round it.

## Fix

- The tail ring and the cascode ring move their left edges to -15.84, on the pair ring's line.
- The cb track runs on to the trunk. DRC is clean in both decks and LVS matches.
