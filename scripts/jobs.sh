#!/usr/bin/env bash
# How many signoff runs may share this machine: one a core, and no more whole-macro runs than
# memory holds. A run of a bench that holds the macro keeps 3.11 GiB resident once its gates
# carry fixed sizes (the pattern runs of the CI run at bb6c0b3, after an hour; 3.35 GiB before),
# counted here as 3.2 GiB; 1 GiB stays for the rest (0.55 GiB was in use beside seven such runs,
# which left 1.24 GiB free). Seven at once ran out of memory at 3.5 GiB a run (design-failure
# notes, Flow).
set -euo pipefail
cores=$(nproc)
pages=$(getconf _PHYS_PAGES)
page_size=$(getconf PAGE_SIZE)
[ -n "$pages" ] && [ -n "$page_size" ] || { echo "jobs: getconf gave no memory size" >&2; exit 1; }
mem_kb=$(( pages * page_size / 1024 ))
by_mem=$(( (mem_kb - 1024 * 1024) / (3277 * 1024) ))
jobs=$(( cores < by_mem ? cores : by_mem ))
[ "$jobs" -ge 1 ] || { echo "jobs: $mem_kb kB of memory holds no whole-macro run" >&2; exit 1; }
echo "$jobs"
