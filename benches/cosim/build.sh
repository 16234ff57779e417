#!/bin/sh
# Verilate qs_mash into a d_cosim library: build.sh [output folder]
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$(dirname "$here")")
out=$(realpath -m "${1:-$root/build/cosim}")

# inside the checkout only build/ is ours to write
case "$out/" in
    "$root/build/"*) ;;
    "$root/"*)
        echo "build.sh: refusing to build into the source tree ($out)" >&2
        exit 1 ;;
esac
mkdir -p "$out"

name=qs_mash_cosim
rm -rf "$out/${name}_obj_dir" "$out/$name.so" "$out/vlnggen.log"

# vlnggen quits with status 0 on its own errors, so the result is checked below
cd "$out"
ngspice vlnggen -- \
    --top-module "$name" -Wall --build-jobs 2 \
    "$here/$name.v" "$root/rtl/qs_mash.sv" </dev/null >"$out/vlnggen.log" 2>&1 || true

fail() {
    echo "build.sh: $1, see $out/vlnggen.log" >&2
    tail -n 20 "$out/vlnggen.log" >&2
    exit 1
}

grep -q "%Error" "$out/vlnggen.log" && fail "Verilator reported errors"
[ -s "$out/$name.so" ] || fail "no $name.so was made"
grep -qF "VL_DATA(,pins,22,0)" "$out/${name}_obj_dir/inputs.h" || fail "unexpected input vector"
grep -qF "VL_DATA(8,word,2,0)" "$out/${name}_obj_dir/outputs.h" || fail "unexpected output vector"
echo "$out/$name.so"
