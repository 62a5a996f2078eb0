# CI step times

CI must finish within 60 minutes on two cores. We keep the time of each step of `.ci/run` here, as `build/step_times.txt` records it.

The figures below come from `bash .ci/run` on a clean clone of main with ../shared beside it, an empty HOME and no other environment than PATH and PDK_ROOT, held to two cores of this 8-core machine with `taskset -c 0,1`. The Debian packages were already installed, so the install step did not download them.

| Step | Time |
| --- | --- |
| install (apt-get update and install, tool checks) | 4 s |
| make test | 36 s |
| make build | 7 s |
| make rules | 4 s |
| make signoff | 69 s |
| make klayout-lvs | 36 s |
| make datasheet | nothing to build yet |
| whole run | about 156 s |

The signoff step is the one that grows on two cores, from 21 s on all eight to 69 s, because it runs the benches of the op-amp's schematic. On a new machine the install step also downloads Debian's package lists and packages, which we did not time here.
