Written by drisa.wireload from signoff sim at wscale 2 (883dfbc, build/wireload/w2/spec/values.csv) and signoff run in CI on a clean clone at wscale 1 (863b249, /tmp/ci_m4d.mw78/drisa/build/signoff/drisa/spec/values.csv).

# Doubled wire loads

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. Every stated wire load in the circuits and benches is a multiple of wscale (0.15 fF on a net inside a block, 1 fF between blocks and 3 fF on the spine output). The ring, model and loop benches were run with wscale = 2 at the tt, ss and ff corners, on the schematic netlists, and are set against the same benches at wscale = 1. The ring and loop benches' figures are from transistors, and the model bench's from the loop model fitted to its block benches at the same corner and wscale.

The worst figure is the one with the least margin among a bench's values at that corner. The margin is the distance from the worst figure to the nearest limit of the specification, positive inside the limit, in the row's unit and as a share of that limit. The change is the margin at wscale 2 less the margin at wscale 1, so a negative change is margin lost. Rows that the specification bounds at fewer corners (lock_typical, power) are shown at those corners alone.

| Run | wscale | Commit | Values |
|---|---|---|---|
| signoff run in CI on a clean clone | 1 | 863b249 | /tmp/ci_m4d.mw78/drisa/build/signoff/drisa/spec/values.csv |
| signoff sim | 2 | 883dfbc | build/wireload/w2/spec/values.csv |

| Row | Bench | Corner | Limit | Worst, wscale 1 | Margin | Worst, wscale 2 | Margin | Change |
|---|---|---|---|---|---|---|---|---|
| range_low | ring | tt | at most 4 GHz | 2.8576 GHz | 1.1424 GHz (+28.6%) | 2.8349 GHz | 1.1651 GHz (+29.1%) | +0.0227 GHz |
| range_low | ring | ss | at most 4 GHz | 2.3524 GHz | 1.6476 GHz (+41.2%) | 2.3311 GHz | 1.6689 GHz (+41.7%) | +0.0213 GHz |
| range_low | ring | ff | at most 4 GHz | 3.3472 GHz | 0.6528 GHz (+16.3%) | 3.3244 GHz | 0.6756 GHz (+16.9%) | +0.0228 GHz |
| range_high | ring | tt | at least 6 GHz | 9.1791 GHz | 3.1791 GHz (+53.0%) | 8.9191 GHz | 2.9191 GHz (+48.7%) | -0.26 GHz |
| range_high | ring | ss | at least 6 GHz | 7.1509 GHz | 1.1509 GHz (+19.2%) | 6.9313 GHz | 0.9313 GHz (+15.5%) | -0.2196 GHz |
| range_high | ring | ff | at least 6 GHz | 11.438 GHz | 5.438 GHz (+90.6%) | 11.1495 GHz | 5.1495 GHz (+85.8%) | -0.2885 GHz |
| band_overlap | ring | tt | at least 20 % | 66.34 % | 46.34 % (+231.7%) | 69.07 % | 49.07 % (+245.3%) | +2.73 % |
| band_overlap | ring | ss | at least 20 % | 54.46 % | 34.46 % (+172.3%) | 57.28 % | 37.28 % (+186.4%) | +2.82 % |
| band_overlap | ring | ff | at least 20 % | 76.97 % | 56.97 % (+284.9%) | 79.37 % | 59.37 % (+296.9%) | +2.4 % |
| lock_typical | loop | tt | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | tt | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | ss | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | ff | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| spur | loop | tt | at most -32 dBc | -63.73 dBc | 31.73 dB (+99.2%) | -56.19 dBc | 24.19 dB (+75.6%) | -7.54 dB |
| spur | loop | ss | at most -32 dBc | -68.12 dBc | 36.12 dB (+112.9%) | -75.49 dBc | 43.49 dB (+135.9%) | +7.37 dB |
| spur | loop | ff | at most -32 dBc | -51.29 dBc | 19.29 dB (+60.3%) | -56.26 dBc | 24.26 dB (+75.8%) | +4.97 dB |
| dj | loop | tt | at most 3 ps | 0.698 ps | 2.302 ps (+76.7%) | 1.154 ps | 1.846 ps (+61.5%) | -0.456 ps |
| dj | loop | ss | at most 3 ps | 0.318 ps | 2.682 ps (+89.4%) | 0.203 ps | 2.797 ps (+93.2%) | +0.115 ps |
| dj | loop | ff | at most 3 ps | 1.307 ps | 1.693 ps (+56.4%) | 1.228 ps | 1.772 ps (+59.1%) | +0.079 ps |
| power | loop | tt | at most 13 mW | 2.536 mW | 10.464 mW (+80.5%) | 2.443 mW | 10.557 mW (+81.2%) | +0.093 mW |
| model_agreement | loop | tt | at most 20 % | 8.44 % | 11.56 % (+57.8%) | 7.5 % | 12.5 % (+62.5%) | +0.94 % |
| model_agreement | loop | ss | at most 20 % | 11 % | 9 % (+45.0%) | 9.76 % | 10.24 % (+51.2%) | +1.24 % |
| model_agreement | loop | ff | at most 20 % | 9.73 % | 10.27 % (+51.3%) | 6.53 % | 13.47 % (+67.3%) | +3.2 % |
| bandwidth | model | tt | 8 to 15 MHz | 13.132 MHz | 1.868 MHz (+12.5%) | 14.451 MHz | 0.549 MHz (+3.7%) | -1.319 MHz |
| bandwidth | model | ss | 8 to 15 MHz | 9.359 MHz | 1.359 MHz (+17.0%) | 8.477 MHz | 0.477 MHz (+6.0%) | -0.882 MHz |
| bandwidth | model | ff | 8 to 15 MHz | 13.718 MHz | 1.282 MHz (+8.5%) | 14.487 MHz | 0.513 MHz (+3.4%) | -0.769 MHz |
| phase_margin | model | tt | at least 55 deg | 68.06 deg | 13.06 deg (+23.7%) | 67.57 deg | 12.57 deg (+22.9%) | -0.49 deg |
| phase_margin | model | ss | at least 55 deg | 67.37 deg | 12.37 deg (+22.5%) | 68.43 deg | 13.43 deg (+24.4%) | +1.06 deg |
| phase_margin | model | ff | at least 55 deg | 67.24 deg | 12.24 deg (+22.3%) | 67.35 deg | 12.35 deg (+22.5%) | +0.11 deg |
| lock_time | model | tt | at most 4 us | 3.376 us | 0.624 us (+15.6%) | 3.216 us | 0.784 us (+19.6%) | +0.16 us |
| lock_time | model | ss | at most 4 us | 3.4 us | 0.6 us (+15.0%) | 3.216 us | 0.784 us (+19.6%) | +0.184 us |
| lock_time | model | ff | at most 4 us | 3.404 us | 0.596 us (+14.9%) | 3.38 us | 0.62 us (+15.5%) | +0.024 us |
| random_jitter | model | tt | at most 5 ps | 1.009 ps | 3.991 ps (+79.8%) | 1.107 ps | 3.893 ps (+77.9%) | -0.098 ps |
| random_jitter | model | ss | at most 5 ps | 1.359 ps | 3.641 ps (+72.8%) | 1.316 ps | 3.684 ps (+73.7%) | +0.043 ps |
| random_jitter | model | ff | at most 5 ps | 1.019 ps | 3.981 ps (+79.6%) | 0.954 ps | 4.046 ps (+80.9%) | +0.065 ps |

Every row with a figure is met at wscale 2.

Every row with a figure is met at wscale 1.
