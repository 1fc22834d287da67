#!/usr/bin/env bash
# How many signoff runs may share this machine: one a core, and no more whole-macro runs than
# memory holds. A run of a bench that holds the macro keeps about 3.5 GB resident (design-failure
# notes, Flow: seven at once ran out of memory on 24 GB, six held 21.4 GB); 2 GB stay for the rest.
set -euo pipefail
cores=$(nproc)
pages=$(getconf _PHYS_PAGES)
page_size=$(getconf PAGE_SIZE)
[ -n "$pages" ] && [ -n "$page_size" ] || { echo "jobs: getconf gave no memory size" >&2; exit 1; }
mem_kb=$(( pages * page_size / 1024 ))
by_mem=$(( (mem_kb - 2 * 1024 * 1024) / (3584 * 1024) ))
jobs=$(( cores < by_mem ? cores : by_mem ))
[ "$jobs" -ge 1 ] || { echo "jobs: $mem_kb kB of memory holds no whole-macro run" >&2; exit 1; }
echo "$jobs"
