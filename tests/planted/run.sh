#!/usr/bin/env bash
# The short form's check against a planted error: a copy of the project with
# tests/planted/heavy_leg.patch applied is built, and its linearity post must
# fail the check on copies of this run's tt corner and first tt sample, where
# the product's post passes.
# usage: tests/planted/run.sh SPEC_RUNS [WORK]
set -uo pipefail
runs=${1:?usage: run.sh SPEC_RUNS [WORK]}
work=${2:-build/planted}
cargo=${CARGO:-cargo}

rm -rf "$work" && mkdir -p "$work/src" || exit 1
rsync -a --exclude /build --exclude /target --exclude /.git ./ "$work/src/" || exit 1
patch -s -d "$work/src" -p1 < tests/planted/heavy_leg.patch || { echo "planted: the patch does not apply"; exit 1; }
grep -q "deliberate test bug" "$work/src/src/shortform.rs" || { echo "planted: the patch left no bug"; exit 1; }
(cd "$work/src" && CARGO_TARGET_DIR=../target $cargo build --release --locked --quiet) || { echo "planted: the copy does not build"; exit 1; }

status=0
for run in tt tt_sample_1; do
    [ -f "$runs/linearity/$run/shortform.txt" ] || { echo "planted: no sweep in $runs/linearity/$run"; status=1; continue; }
    copy="$work/$run"
    mkdir -p "$copy" && cp "$runs/linearity/$run/shortform.txt" "$copy/" || exit 1
    if ! target/release/delrung shortform linearity --run "$copy" > "$copy/product.txt" 2>&1; then
        echo "planted: the product's post fails on $run:"; cat "$copy/product.txt"; status=1; continue
    fi
    if "$work/target/release/delrung" shortform linearity --run "$copy" > "$copy/planted.txt" 2>&1; then
        echo "planted: the planted bug passes the check on $run:"; cat "$copy/planted.txt"; status=1
    elif grep -q "LSB from the rebuild, over 0.02 LSB" "$copy/planted.txt"; then
        echo "planted: $run fails the check as it must: $(tail -1 "$copy/planted.txt")"
    else
        echo "planted: $run fails for another reason:"; cat "$copy/planted.txt"; status=1
    fi
done
exit $status
