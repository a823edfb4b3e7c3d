#!/usr/bin/env bash
# Run one design-review case on a patched copy
# Usage: scripts/review_case.sh CASE BENCH [signoff sim options...]
# Copies the tracked tree to build/review/CASE, applies tests/review/CASE.patch there,
# builds the copy and runs the bench; the log is build/review/CASE.log.
set -euo pipefail
case_name=$1
bench=$2
shift 2
root=$(pwd)
patch_file=$root/tests/review/$case_name.patch
copy=$root/build/review/$case_name
[ -f "$patch_file" ] || { echo "review_case: no patch $patch_file"; exit 1; }

echo "review_case: copying the tree to $copy"
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | xargs -0 -I{} cp --parents {} "$copy"

echo "review_case: applying $case_name.patch"
(cd "$copy" && patch -p1 -F0 --quiet < "$patch_file")

echo "review_case: building and running $bench $*"
(cd "$copy" && make -s all && signoff sim signoff/clinch.toml "$bench" "$@" --out build/signoff/review) \
    2>&1 | tee "$root/build/review/$case_name.log"
