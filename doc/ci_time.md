# CI time

`.ci/run` on a clean clone on this machine (8 cores), with an empty HOME and the shared lock beside it:

| Date | What runs | Decks | Wall time |
|---|---|---|---|
| 2026-12-22 | 123 unit tests, four array cells built, layout checks, signoff on six configurations (prims_sky130 whole with 5 faults; the other five hold no cell yet) | 196 ratio decks (4 benches at 9 corners and 40 samples) | 24 s |
| 2026-12-22 | 205 unit tests, four array cells, three ladders and the DC path built, layout checks, signoff on six configurations (prims_sky130 whole with 8 faults) | 392 decks (8 benches at 9 corners and 40 samples) | 55 s |

Signoff runs the decks in parallel, one ngspice thread each, so the 196 decks took about 7 s and the 392 of the second row took 19 s. A converter configuration adds about 174 decks of up to 5 s each, which is 14.5 minutes in series and about 2 minutes over 8 cores. A later machine may have 2 cores, where the same work takes about four times as long.
