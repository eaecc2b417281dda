#!/usr/bin/env bash
# CI stage times on a fresh clone
set -euo pipefail

# Run every stage under this prefix, for example "taskset -c 0,1"
prefix=${1:-}
source=$(git rev-parse --show-toplevel)
work=$(mktemp -d)
git clone -q "$source" "$work/clone"
cd "$work/clone"
export HOME="$work/home"
mkdir -p "$HOME"

count=0
stage() {
    local name=$1
    shift
    count=$((count + 1))
    local log="$work/stage$count.txt"
    echo "timing $name" >&2
    local start end
    start=$(date +%s.%N)
    $prefix "$@" > "$log" 2>&1 || { echo "$name failed, see $log" >&2; exit 1; }
    end=$(date +%s.%N)
    printf "| %s | %.1f s |\n" "$name" "$(echo "$end - $start" | bc)"
}

echo "| stage | time ($($prefix nproc) cores, prefix '${prefix:-none}') |"
echo "|---|---|"
stage "package install" make packages
stage "device tables" make tables
stage "build of both designs" make build
stage "kit LVS of both designs" make kit-lvs
stage "label check of both designs" make label-check
stage "operating check of both designs" make operating-check
stage "reduction of both top cells" make reduce
stage "bench check of both designs" make bench-check
stage "second simulation of both designs" make reduction-check
stage "pytest" make test
stage "sign-off of both designs, with faults" make signoff
rm -rf build
stage "total .ci/run" ./.ci/run
