# Sampler configuration: the merged netlist fed back into its own merge

## What was seen

With `extracted = "build/merged/sampler.spice"` on the sampler in signoff/sampler.toml, `make layout` failed in a fresh build at `signoff extract signoff/sampler.toml sampler`, because the merged netlist did not exist yet. In a build that had one, a patched layout script ran, but the merged netlist did not change: the merge script had merged its own earlier output again (8 devices into 8).

## Cause

Once a cell has an `extracted` key, `signoff extract` writes that netlist to build/extracted/CELL.spice in place of Magic's, and the key's file must exist.

## Fix

signoff/sampler.toml names the merged netlist through the variable `merged`, and the extraction for the merge clears it:

    signoff extract signoff/sampler.toml sampler -D merged=

Magic's own netlist then reaches layout/merge.py, and `signoff run` and `signoff sim` still take the merged one.
