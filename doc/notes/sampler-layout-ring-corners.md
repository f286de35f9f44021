# Sampler layout: contacts merged at the substrate ring's corners

## What was seen

The first GDS from layout/sampler.py passed LVS and extraction, but KLayout's deck gave 20 errors at the four corners of the substrate ring: CntB.a, CntB.a1 and CntB.b2 (contact bars), Cnt.b (contact space) and M1.c1 (Metal1 endcap over a contact).

## Cause

Each side of the ring was drawn as its own Activ, pSD and Metal1 bar with a full row of contacts. Where two sides overlap at a corner, their end contacts overlapped too. The deck reads overlapping contacts as one contact bar, which is then too long and too close to its neighbours.

## Fix

The upright sides start their contacts 0.75 um in from each end and leave the corners to the horizontal sides. DRC has been clean since.
