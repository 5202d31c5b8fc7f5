#!/usr/bin/env bash
# Own checks against planted errors. A copy of the project with every patch
# of tests/planted applied is built:
# - heavy_leg.patch: its linearity post must fail the short form's check on
#   copies of this run's tt corner and first tt sample, and on the stand-in
#   with 2 ohm rails and bus pinned at one end (make wires) fitted with its
#   wires, where the product's post passes;
# - doubled_unit.patch: its predict current must fail against the full-sweep
#   supply bench at ff_cold, where the product's passes.
# usage: tests/planted/run.sh SPEC_RUNS FULL WIRES [WORK]
set -uo pipefail
usage="usage: run.sh SPEC_RUNS FULL WIRES [WORK]"
runs=${1:?$usage}
full=${2:?$usage}
wired=${3:?$usage}
work=${4:-build/planted}
cargo=${CARGO:-cargo}

rm -rf "$work" && mkdir -p "$work/src" || exit 1
rsync -a --exclude /build --exclude /target --exclude /.git ./ "$work/src/" || exit 1
for patch in heavy_leg doubled_unit; do
    patch -s -d "$work/src" -p1 < "tests/planted/$patch.patch" || { echo "planted: $patch.patch does not apply"; exit 1; }
done
for file in src/shortform.rs src/main.rs; do
    grep -q "deliberate test bug" "$work/src/$file" || { echo "planted: the patches left no bug in $file"; exit 1; }
done
(cd "$work/src" && CARGO_TARGET_DIR=../target $cargo build --release --locked --quiet) || { echo "planted: the copy does not build"; exit 1; }

status=0
wire_case=tests/cases/wires/rails2_bus2_end.txt
for run in tt tt_sample_1 wired_tt; do
    if [ "$run" = wired_tt ]; then
        source_dir="$wired/tt_rails2_bus2_end"; wires=(--wires "$wire_case")
    else
        source_dir="$runs/linearity/$run"; wires=()
    fi
    [ -f "$source_dir/shortform.txt" ] || { echo "planted: no sweep in $source_dir"; status=1; continue; }
    copy="$work/$run"
    mkdir -p "$copy" && cp "$source_dir/shortform.txt" "$copy/" || exit 1
    if ! target/release/delrung shortform linearity --run "$copy" "${wires[@]}" > "$copy/product.txt" 2>&1; then
        echo "planted: the product's post fails on $run:"; cat "$copy/product.txt"; status=1; continue
    fi
    if "$work/target/release/delrung" shortform linearity --run "$copy" "${wires[@]}" > "$copy/planted.txt" 2>&1; then
        echo "planted: the planted bug passes the check on $run:"; cat "$copy/planted.txt"; status=1
    elif grep -q "LSB from the rebuild, over 0.02 LSB" "$copy/planted.txt"; then
        echo "planted: $run fails the check as it must: $(tail -1 "$copy/planted.txt")"
    else
        echo "planted: $run fails for another reason:"; cat "$copy/planted.txt"; status=1
    fi
done

supply="$full/supply/spec/supply_full/ff_cold"
current=(predict current --corner ff_cold --switch "$full/switch/spec/switch/ff_cold/run.log"
         --against "$supply/run.log" --currents "$supply/current.txt")
if ! target/release/delrung "${current[@]}" > "$work/current_product.txt" 2>&1; then
    echo "planted: the product's predict current fails:"; cat "$work/current_product.txt"; status=1
elif "$work/target/release/delrung" "${current[@]}" > "$work/current_planted.txt" 2>&1; then
    echo "planted: the doubled unit passes predict current:"; cat "$work/current_planted.txt"; status=1
elif grep -q "of the bench's worst apart, over 1 %" "$work/current_planted.txt"; then
    echo "planted: the doubled unit fails predict current as it must: $(tail -1 "$work/current_planted.txt")"
else
    echo "planted: the doubled unit fails predict current for another reason:"; cat "$work/current_planted.txt"; status=1
fi
exit $status
