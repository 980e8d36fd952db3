#!/usr/bin/env bash
# ----------------------------------------------------------------------
# half_caps_study.sh  The half_caps fault in each group, ff at 0 C
# ----------------------------------------------------------------------
set -euo pipefail

# ---- Figures of one ac run ----------------------------------------------------

# signoff sim prints one line a run: "ac ff temp=0: f3db_hz=..., ..."; it
# exits non-zero when a row is missed, which a fault is meant to do, so
# only a missing figure stops the study
figure() {
    sed -n "s/.*[ ,:]$2=\([-+0-9.eE]*\).*/\1/p" "$1" | head -n 1 | grep . ||
        { echo "half_caps_study: no $2 in $1" >&2; exit 1; }
}

# `half_caps_study.sh figure LOG NAME` reads one figure, for the tests
if [ "${1:-}" = figure ]; then
    figure "$2" "$3"
    exit
fi

run_ac() {
    (cd "$1" && signoff sim signoff/gmc_lpf4.toml ac --corner ff --at temp=0) > "$2" 2>&1 || true
}

# ---- Filter as drawn -----------------------------------------------------------

out=build/half_caps
rm -rf "$out"
mkdir -p "$out"

run_ac . "$out/nominal.log"
f3db=$(figure "$out/nominal.log" f3db_hz)
atten=$(figure "$out/nominal.log" atten_2k_db)
printf '%-8s %10s %12s\n' group f3db_hz atten_2k_db none "$f3db" "$atten" > "$out/study.txt"

# ---- Each group halved, in a copy -------------------------------------------------

for group in 1 2 3 4; do
    copy="$out/copy$group"
    mkdir -p "$copy"
    rsync -a --exclude build/half_caps --exclude 'build/signoff' --exclude .git ./ "$copy/"
    patch -p1 --batch --quiet -d "$copy" -i "$PWD/tests/faults/half_caps.patch"
    make -C "$copy" cells WLK_CELLS=gmc_lpf4 WLK_HALF_GROUP=$group > "$out/build$group.log" 2>&1
    run_ac "$copy" "$out/ac$group.log"
    f3db=$(figure "$out/ac$group.log" f3db_hz)
    atten=$(figure "$out/ac$group.log" atten_2k_db)
    printf '%-8s %10s %12s\n' "T$group" "$f3db" "$atten" >> "$out/study.txt"
    rm -rf "$copy"
done
cat "$out/study.txt"
