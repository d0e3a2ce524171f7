#!/usr/bin/env bash
# CI job: rebuild the sample, sign it off, print the open items, run the tests.
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
mkdir -p build
times=build/ci_times.tsv
: > "$times"

part() {
    local name=$1
    shift
    local start=$SECONDS
    "$@"
    printf '%s\t%s\n' "$name" "$((SECONDS - start))" >> "$times"
}

part extract abvar extract --sample ci
part vth abvar vth --report build/vth.md
part sweep abvar sweep --sample ci
part fit abvar fit --sample ci --report build/alpha_power.md
part power abvar power --sample ci --report build/power.md
part thermal abvar thermal --sample ci --report build/thermal.md
part nldm abvar nldm --sample ci
part mc-local abvar mc --study local --sample ci
part pocv abvar pocv --sample ci
part liberty abvar liberty --sample ci
part pocv-check abvar pocv-check --sample ci --report build/pocv.md
part mc abvar mc --sample ci
part coverage abvar coverage --sample ci --report build/coverage.md
part chains abvar chains --sample ci
part aocv abvar aocv --sample ci --report build/aocv.md
part paths abvar paths --sample ci --report build/paths.md

echo "== signoff/pending"
cat signoff/pending

echo "== signoff run signoff/ci.toml"
part signoff signoff run signoff/ci.toml

part pytest python3 -m pytest -q
