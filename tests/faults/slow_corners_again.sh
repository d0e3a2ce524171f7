#!/usr/bin/env bash
# Build of the slow_temperatures_swapped fault: inv_8 again at the slow cold corner, then its Liberty.
# `python3 -m` from the copy's root runs the copy's abvar, where the installed command would run the original.
set -euo pipefail
cd "$(dirname "$0")/../.."
python3 -m abvar.cli nldm --cells sg13g2_inv_8 --corners mission_slow_cold
python3 -m abvar.cli liberty --sample ci --corners mission_slow_cold
