# Centroid cases

Each `.txt` file here is one small layout with one matched set and the verdict that
`layout/centroid.py` must give it. `tests/test_centroid.py` draws the layout as a GDS, runs the
check and compares. Blank lines and text after `#` are ignored, and a line ending in `\` runs on
into the next.

| line | meaning |
|---|---|
| `finger W L` | width and length of every finger, um |
| `half A GATE DRAIN RAIL...` | the half's gate and drain nets and its rails; the same for `half B` |
| `active n NET GATE NET ... GATE NET` | one active area, `n` or `p`: strip nets and gate nets in turn, left to right |
| `row` | the active areas that follow sit in a new row above |
| `expect pass` | the set must pass |
| `expect fail TEXT` | the set must fail, with TEXT in its reason |
| `expect unjudged TEXT` | the set must not be judged, with TEXT in its reason |

Active areas on consecutive lines sit side by side, 1 um apart. Every strip gets a contact and a
Metal1 strip with its net's text on 8/25; every gate gets a poly head above the active with a
contact, a Metal1 pad and its net's text on 8/2. A net written `~NAME` is drawn with no text, so
it extracts as an unnamed net of its own.
