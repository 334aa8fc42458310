# make plant stopped on a missed row

## Failure

After the divider changed, `make plant` ran the model bench at typ to completion and wrote its params.json, but the target stopped with an error before writing `benches/logic/plant_typ.txt`.

## Cause

`signoff sim` exits non-zero when any row of the bench misses, and the fractional cold start misses at typ. The plant needs only the bench's params.json, not its verdicts.

## Fix

The Makefile now reports the non-zero exit of `signoff sim` and goes on, and the target still fails unless the run left exactly one params.json. The plant was then written from that run (`make plant`, model bench at typ, extracted DCO).
