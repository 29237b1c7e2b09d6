# CI budget

CI must finish within 60 minutes on a 2-core machine. Each job below was timed on a clean clone with `taskset -c 0,1` (2 cores) and an empty HOME, at commit 6889bbf. A job without a row does not go into CI.

| job | command | time on 2 cores |
|---|---|---|
| build inv_1 and tap_1 in Magic, site LEF | `make -j2 cells` | 1.2 s |
| build the three probe layouts | `make -j2 probes` | 2.0 s |
| unit tests, including signoff's DRC and LVS on the probes | `tclsh tests/all.tcl` | 33.7 s |
| sign-off | `signoff run signoff/keeperslice.toml` | 17.2 s |
| whole CI run | `bash .ci/run` | 55 s |

The plan's budget for the whole library is 57 minutes on 2 cores, most of it for characterisation, the routed block, the hd adder and signoff's run with its faults. Those rows are added with their jobs.
