# Design notes

## Changes from the plan

- Leaf cells are hand-written SPICE subcircuits under `spice/` for the first cut. Their xschem schematics are not drawn yet and stand in `signoff/pending`.
- Each varactor gate resistor must be at least 1 Mohm, not 100 kohm, so that the four resistors' FM noise stays well under the phase-noise row. The bias ladder must have no enable switch, so that the varactor gate nodes are already settled when en rises.

## Failures

None recorded yet. No bench of the whole circuit has run.
