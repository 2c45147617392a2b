Written by drisa.wireload from signoff sim at wscale 2 (04d0e30, build/wireload/w2/spec/values.csv) and signoff run in CI (.ci/run on a clean clone) at wscale 1 (a3d2bf7, /tmp/ci6/main/build/signoff/drisa/spec/values.csv).

# Doubled wire loads

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. Every stated wire load in the circuits and benches is a multiple of wscale (0.15 fF on a net inside a block, 1 fF between blocks and 3 fF on the spine output). The ring, model and loop benches were run with wscale = 2 at the tt, ss and ff corners, on the schematic netlists, and are set against the same benches at wscale = 1. The ring and loop benches' figures are from transistors, and the model bench's from the loop model fitted to its block benches at the same corner and wscale.

The worst figure is the one with the least margin among a bench's values at that corner. The margin is the distance from the worst figure to the nearest limit of the specification, positive inside the limit, in the row's unit and as a share of that limit. The change is the margin at wscale 2 less the margin at wscale 1, so a negative change is margin lost. Rows that the specification bounds at fewer corners (lock_typical, power) are shown at those corners alone.

| Run | wscale | Commit | Values |
|---|---|---|---|
| signoff run in CI (.ci/run on a clean clone) | 1 | a3d2bf7 | /tmp/ci6/main/build/signoff/drisa/spec/values.csv |
| signoff sim | 2 | 04d0e30 | build/wireload/w2/spec/values.csv |

| Row | Bench | Corner | Limit | Worst, wscale 1 | Margin | Worst, wscale 2 | Margin | Change |
|---|---|---|---|---|---|---|---|---|
| range_low | ring | tt | at most 4 GHz | 2.825 GHz | 1.175 GHz (+29.4%) | 2.8005 GHz | 1.1995 GHz (+30.0%) | +0.0245 GHz |
| range_low | ring | ss | at most 4 GHz | 2.3344 GHz | 1.6656 GHz (+41.6%) | 2.311 GHz | 1.689 GHz (+42.2%) | +0.0234 GHz |
| range_low | ring | ff | at most 4 GHz | 3.2934 GHz | 0.7066 GHz (+17.7%) | 3.2695 GHz | 0.7305 GHz (+18.3%) | +0.0239 GHz |
| range_high | ring | tt | at least 6 GHz | 9.9042 GHz | 3.9042 GHz (+65.1%) | 9.5582 GHz | 3.5582 GHz (+59.3%) | -0.346 GHz |
| range_high | ring | ss | at least 6 GHz | 7.892 GHz | 1.892 GHz (+31.5%) | 7.5846 GHz | 1.5846 GHz (+26.4%) | -0.3074 GHz |
| range_high | ring | ff | at least 6 GHz | 11.9922 GHz | 5.9922 GHz (+99.9%) | 11.6315 GHz | 5.6315 GHz (+93.9%) | -0.3607 GHz |
| band_overlap | ring | tt | at least 20 % | 57.89 % | 37.89 % (+189.5%) | 60.89 % | 40.89 % (+204.5%) | +3 % |
| band_overlap | ring | ss | at least 20 % | 44.5 % | 24.5 % (+122.5%) | 47.69 % | 27.69 % (+138.4%) | +3.19 % |
| band_overlap | ring | ff | at least 20 % | 69.94 % | 49.94 % (+249.7%) | 73.63 % | 53.63 % (+268.1%) | +3.69 % |
| lock_typical | loop | tt | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | tt | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | ss | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| lock_corners | loop | ff | at least 1 | 1 | 0 (+0.0%) | 1 | 0 (+0.0%) | +0 |
| spur | loop | tt | at most -32 dBc | -80.34 dBc | 48.34 dB (+151.1%) | -74 dBc | 42 dB (+131.2%) | -6.34 dB |
| spur | loop | ss | at most -32 dBc | -65.44 dBc | 33.44 dB (+104.5%) | -71.06 dBc | 39.06 dB (+122.1%) | +5.62 dB |
| spur | loop | ff | at most -32 dBc | -53.32 dBc | 21.32 dB (+66.6%) | -67.24 dBc | 35.24 dB (+110.1%) | +13.92 dB |
| dj | loop | tt | at most 3 ps | 0.268 ps | 2.732 ps (+91.1%) | 0.266 ps | 2.734 ps (+91.1%) | +0.002 ps |
| dj | loop | ss | at most 3 ps | 0.353 ps | 2.647 ps (+88.2%) | 0.359 ps | 2.641 ps (+88.0%) | -0.006 ps |
| dj | loop | ff | at most 3 ps | 0.744 ps | 2.256 ps (+75.2%) | 0.446 ps | 2.554 ps (+85.1%) | +0.298 ps |
| power | loop | tt | at most 13 mW | 2.362 mW | 10.638 mW (+81.8%) | 2.428 mW | 10.572 mW (+81.3%) | -0.066 mW |
| model_agreement | loop | tt | at most 20 % | 7.34 % | 12.66 % (+63.3%) | 10.24 % | 9.76 % (+48.8%) | -2.9 % |
| model_agreement | loop | ss | at most 20 % | 9.6 % | 10.4 % (+52.0%) | 10.04 % | 9.96 % (+49.8%) | -0.44 % |
| model_agreement | loop | ff | at most 20 % | 8.75 % | 11.25 % (+56.2%) | 6.99 % | 13.01 % (+65.0%) | +1.76 % |
| bandwidth | model | tt | 8 to 15 MHz | 9.453 MHz | 1.453 MHz (+18.2%) | 15.455 MHz | -0.455 MHz (-3.0%) | -1.908 MHz |
| bandwidth | model | ss | 8 to 15 MHz | 8.135 MHz | 0.135 MHz (+1.7%) | 8.421 MHz | 0.421 MHz (+5.3%) | +0.286 MHz |
| bandwidth | model | ff | 8 to 15 MHz | 9.206 MHz | 1.206 MHz (+15.1%) | 15.843 MHz | -0.843 MHz (-5.6%) | -2.049 MHz |
| phase_margin | model | tt | at least 55 deg | 68.13 deg | 13.13 deg (+23.9%) | 67.23 deg | 12.23 deg (+22.2%) | -0.9 deg |
| phase_margin | model | ss | at least 55 deg | 66.93 deg | 11.93 deg (+21.7%) | 67.16 deg | 12.16 deg (+22.1%) | +0.23 deg |
| phase_margin | model | ff | at least 55 deg | 65.41 deg | 10.41 deg (+18.9%) | 66.74 deg | 11.74 deg (+21.3%) | +1.33 deg |
| lock_time | model | tt | at most 4 us | 3.216 us | 0.784 us (+19.6%) | 3.144 us | 0.856 us (+21.4%) | +0.072 us |
| lock_time | model | ss | at most 4 us | 3.14 us | 0.86 us (+21.5%) | 3.14 us | 0.86 us (+21.5%) | +0 us |
| lock_time | model | ff | at most 4 us | 3.244 us | 0.756 us (+18.9%) | 3.2 us | 0.8 us (+20.0%) | +0.044 us |
| random_jitter | model | tt | at most 5 ps | 1.083 ps | 3.917 ps (+78.3%) | 1.025 ps | 3.975 ps (+79.5%) | +0.058 ps |
| random_jitter | model | ss | at most 5 ps | 1.304 ps | 3.696 ps (+73.9%) | 1.27 ps | 3.73 ps (+74.6%) | +0.034 ps |
| random_jitter | model | ff | at most 5 ps | 1.003 ps | 3.997 ps (+79.9%) | 0.935 ps | 4.065 ps (+81.3%) | +0.068 ps |

At wscale 2 these rows miss the specification's limits: bandwidth at tt (15.455 MHz against 8 to 15 MHz), bandwidth at ff (15.843 MHz against 8 to 15 MHz).

Every row with a figure is met at wscale 1.

The bandwidth is not mended for wscale 2. The logic sets the trim target from the band that each N keeps, against a table of the band it keeps at tt (Control logic, Gain, delay and trim), so that the target follows the devices' speed, which the sampler's gain and the pump's gm follow too. The heavier wire loads slow the ring alone, so each N keeps a higher band, and the target rises without a rise in the gain it stands for. Taking the table from the wscale 2 ring would lower the wscale 1 figures by as much, and their least margin is already on the low side, at ss. The table is a constant of the RTL, to be taken again from the extracted layout once the ring is drawn.
