# Missing via cuts at the minimum enclosure

layout/kit.py fills a box with via cuts, as many as fit with the enclosure on every side.

## What failed

For a box exactly one cut plus two enclosures wide (0.32 um for via1), the cut count came out as zero through floating-point rounding. The metals were drawn with no cut between them, and nothing was raised. Two drain strips of M1 and the drains of MR were left open until LVS caught them.

## Fix

The count is now rounded with a small tolerance before it is truncated. The blocks also use boxes a few nanometres wider than the minimum where a via lands on a source or drain strip.
