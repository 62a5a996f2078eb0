# CI step times

CI must finish within 60 minutes on two cores. We keep the time of each step of `.ci/run` here, as `build/step_times.txt` records it.

The figures below come from `bash .ci/run` on a clean clone of main, with an empty HOME, on an 8-core machine of the project's kind where the Debian packages were already installed.

| Step | Time |
| --- | --- |
| install (apt-get update and install, tool checks) | 2 s |
| make test | 5 s |
| make build | 2 s |
| make signoff | 7 s |
| make klayout-lvs | 15 s |
| make datasheet | nothing to build yet |
| whole run | 31 s |

On a new machine the install step also downloads Debian's package lists, which we did not time here.
