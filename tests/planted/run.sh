#!/usr/bin/env bash
# Own checks against planted errors. A copy of the project with every patch
# of tests/planted applied is built:
# - heavy_leg.patch: its linearity post must fail the short form's check on
#   copies of this run's tt corner and first tt sample, and on the stand-in
#   with 2 ohm rails and bus pinned at one end (make wires) fitted with its
#   wires, where the product's post passes;
# - doubled_unit.patch: its predict current must fail against the full-sweep
#   supply bench at ff_cold, where the product's passes;
# - no_startup.patch: its ibias, netlisted without the start-up branch, must
#   fail the startup bench at tt from the zero-current state, where this
#   run's startup bench printed both times.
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
for patch in heavy_leg doubled_unit no_startup; do
    patch -s -d "$work/src" -p1 < "tests/planted/$patch.patch" || { echo "planted: $patch.patch does not apply"; exit 1; }
done
for file in src/shortform.rs src/main.rs src/bias.rs; do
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
product="$runs/startup/tt/run.log"
planted_runs="$work/startup"
if [ "$(grep -c '^time_us = ' "$product" 2>/dev/null)" != 2 ]; then
    echo "planted: this run's startup bench at tt printed no two times ($product)"; status=1
elif ! (cd "$work/src" && ../target/release/delrung netlist > /dev/null); then
    echo "planted: the copy writes no netlists"; status=1
else
    (cd "$work/src" && signoff sim signoff/dac12.toml startup --schematic --corner tt --out ../startup) > "$work/startup.txt" 2>&1
    sim=$?
    if grep -q "^Error: startup: the copy from the zero-current state is outside 5 %" "$planted_runs/spec/startup/tt/run.log" 2>/dev/null && [ $sim -ne 0 ]; then
        echo "planted: ibias without its start-up fails the startup bench as it must: $(grep -m1 '^Error: startup:' "$planted_runs/spec/startup/tt/run.log")"
    else
        echo "planted: ibias without its start-up does not fail from the zero-current state (signoff sim exit $sim):"; cat "$work/startup.txt"; status=1
    fi
fi
exit $status
