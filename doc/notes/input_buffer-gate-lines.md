# Input buffer: gate lines that stopped short

## What was seen

The first LVS run of the drawn block found six PMOS groups against four: each tail row's gates, and each pair half's, formed a net of their own, apart from VBPI, INP and INN.

## Cause

Each row's poly bar, and the Metal1 over it, spans only the real gates, so that it keeps its distance from the dummy gate at each end. The Metal1 that carries the bar out to its Via1 ended at the row's end, 0.52 um short of the bar for the tails.

## Fix

The row drawer returns the bar's own extent, and each line is drawn into it. LVS then matched, with the shorted dummies (gate, diffusions and body on one net) dropped.
