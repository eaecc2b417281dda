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

stage() {
    local name=$1
    shift
    echo "timing $name" >&2
    local start end
    start=$(date +%s.%N)
    $prefix "$@" > "$work/$name.txt" 2>&1 || { echo "$name failed, see $work/$name.txt" >&2; exit 1; }
    end=$(date +%s.%N)
    printf "| %s | %.1f s |\n" "$name" "$(echo "$end - $start" | bc)"
}

echo "| stage | time ($(nproc) cores visible, prefix '${prefix:-none}') |"
echo "|---|---|"
stage "package install" python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
stage "build of both designs" make build
stage "pytest" make test
stage "sign-off of both designs, with faults" make signoff
rm -rf build
stage "total .ci/run" ./.ci/run
