Written by drisa.wireload from signoff sim at wscale 2 (4ff9583 with uncommitted changes, build/wireload/w2/spec/values.csv) and signoff run in CI on a clean clone at wscale 1 (9986146, /tmp/ci/drisa/build/signoff/drisa/spec/values.csv).

# Doubled wire loads

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. Every stated wire load in the circuits and benches is a multiple of wscale (0.15 fF on a net inside a block, 1 fF between blocks and 3 fF on the spine output). The ring, model and loop benches were run with wscale = 2 at the tt, ss and ff corners, on the schematic netlists, and are set against the same benches at wscale = 1. The ring and loop benches' figures are from transistors, and the model bench's from the loop model fitted to its block benches at the same corner and wscale.

The worst figure is the one with the least margin among a bench's values at that corner. The margin is the distance from the worst figure to the nearest limit of the specification, positive inside the limit, in the row's unit and as a share of that limit. The change is the margin at wscale 2 less the margin at wscale 1, so a negative change is margin lost. Rows that the specification bounds at fewer corners (lock_typical, power) are shown at those corners alone.

| Run | wscale | Commit | Values |
|---|---|---|---|
| signoff run in CI on a clean clone | 1 | 9986146 | /tmp/ci/drisa/build/signoff/drisa/spec/values.csv |
| signoff sim | 2 | 4ff9583 with uncommitted changes | build/wireload/w2/spec/values.csv |

| Row | Bench | Corner | Limit | Worst, wscale 1 | Margin | Worst, wscale 2 | Margin | Change |
|---|---|---|---|---|---|---|---|---|
| range_low | ring | tt | at most 4 GHz | 2.8576 GHz | 1.1424 GHz (+28.6%) | 2.8349 GHz | 1.1651 GHz (+29.1%) | +0.0227 GHz |
| range_low | ring | ss | at most 4 GHz | 2.3524 GHz | 1.6476 GHz (+41.2%) | 2.3311 GHz | 1.6689 GHz (+41.7%) | +0.0213 GHz |
| range_low | ring | ff | at most 4 GHz | 3.3472 GHz | 0.6528 GHz (+16.3%) | 3.3244 GHz | 0.6756 GHz (+16.9%) | +0.0228 GHz |
| range_high | ring | tt | at least 6 GHz | 9.1791 GHz | 3.1791 GHz (+53.0%) | 8.9191 GHz | 2.9191 GHz (+48.7%) | -0.26 GHz |
| range_high | ring | ss | at least 6 GHz | 7.1509 GHz | 1.1509 GHz (+19.2%) | 6.9313 GHz | 0.9313 GHz (+15.5%) | -0.2196 GHz |
| range_high | ring | ff | at least 6 GHz | 11.438 GHz | 5.438 GHz (+90.6%) | 11.1496 GHz | 5.1496 GHz (+85.8%) | -0.2884 GHz |
| band_overlap | ring | tt | at least 20 % | 66.34 % | 46.34 % (+231.7%) | 69.07 % | 49.07 % (+245.3%) | +2.73 % |
| band_overlap | ring | ss | at least 20 % | 54.46 % | 34.46 % (+172.3%) | 57.28 % | 37.28 % (+186.4%) | +2.82 % |
| band_overlap | ring | ff | at least 20 % | 76.97 % | 56.97 % (+284.9%) | 79.37 % | 59.37 % (+296.9%) | +2.4 % |
| lock_typical | loop | tt | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | tt | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | ss | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | ff | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| spur | loop | tt | at most -32 dBc | -65.46 dBc | 33.46 dB (+104.6%) | -58.46 dBc | 26.46 dB (+82.7%) | -7 dB |
| spur | loop | ss | at most -32 dBc | -65.7 dBc | 33.7 dB (+105.3%) | -74.45 dBc | 42.45 dB (+132.7%) | +8.75 dB |
| spur | loop | ff | at most -32 dBc | -53.48 dBc | 21.48 dB (+67.1%) | -56.97 dBc | 24.97 dB (+78.0%) | +3.49 dB |
| dj | loop | tt | at most 3 ps | 0.509 ps | 2.491 ps (+83.0%) | 1.037 ps | 1.963 ps (+65.4%) | -0.528 ps |
| dj | loop | ss | at most 3 ps | 0.266 ps | 2.734 ps (+91.1%) | 0.237 ps | 2.763 ps (+92.1%) | +0.029 ps |
| dj | loop | ff | at most 3 ps | 1.312 ps | 1.688 ps (+56.3%) | 0.985 ps | 2.015 ps (+67.2%) | +0.327 ps |
| power | loop | tt | at most 13 mW | 2.535 mW | 10.465 mW (+80.5%) | 2.443 mW | 10.557 mW (+81.2%) | +0.092 mW |
| model_agreement | loop | tt | at most 20 % | 10.9 % | 9.1 % (+45.5%) | 6.46 % | 13.54 % (+67.7%) | +4.44 % |
| model_agreement | loop | ss | at most 20 % | 9.29 % | 10.71 % (+53.6%) | 10.28 % | 9.72 % (+48.6%) | -0.99 % |
| model_agreement | loop | ff | at most 20 % | 7.19 % | 12.81 % (+64.0%) | 7 % | 13 % (+65.0%) | +0.19 % |
| bandwidth | model | tt | 8 to 15 MHz | 8.958 MHz | 0.958 MHz (+12.0%) | no figure |  |  |
| bandwidth | model | ss | 8 to 15 MHz | 13.743 MHz | 1.257 MHz (+8.4%) | no figure |  |  |
| bandwidth | model | ff | 8 to 15 MHz | 8.739 MHz | 0.739 MHz (+9.2%) | no figure |  |  |
| phase_margin | model | tt | at least 55 deg | 68.11 deg | 13.11 deg (+23.8%) | no figure |  |  |
| phase_margin | model | ss | at least 55 deg | 65.78 deg | 10.78 deg (+19.6%) | no figure |  |  |
| phase_margin | model | ff | at least 55 deg | 64.86 deg | 9.86 deg (+17.9%) | no figure |  |  |
| lock_time | model | tt | at most 4 us | 3.192 us | 0.808 us (+20.2%) | no figure |  |  |
| lock_time | model | ss | at most 4 us | 3.176 us | 0.824 us (+20.6%) | no figure |  |  |
| lock_time | model | ff | at most 4 us | 3.284 us | 0.716 us (+17.9%) | no figure |  |  |
| random_jitter | model | tt | at most 5 ps | 1.115 ps | 3.885 ps (+77.7%) | no figure |  |  |
| random_jitter | model | ss | at most 5 ps | 1.211 ps | 3.789 ps (+75.8%) | no figure |  |  |
| random_jitter | model | ff | at most 5 ps | 1.019 ps | 3.981 ps (+79.6%) | no figure |  |  |

Every row with a figure is met at wscale 2.

Every row with a figure is met at wscale 1.

At wscale 2 the model bench gave no figure at tt for bandwidth, phase_margin, lock_time, random_jitter, and its log ends with 'rj_rms_ps = 1.056'.

At wscale 2 the model bench gave no figure at ss for bandwidth, phase_margin, lock_time, random_jitter, and its log ends with 'rj_rms_ps = 1.278'.

At wscale 2 the model bench gave no figure at ff for bandwidth, phase_margin, lock_time, random_jitter, and its log ends with 'modelbench: kicks of 2 times the charge move the crossings by 13.7% of the sensitivity's peak from the fit: not linear'.
