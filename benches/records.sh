#!/usr/bin/env bash
# make records: the long runs outside CI, then results/records.md and the datasheet's plots
set -uo pipefail
cd "$(dirname "$0")/.."
runs=build/records

# Runs
# Three at a time, each on one thread. A run that misses a row or fails is
# kept in the table with its exit status; only a missing result stops here.
commands=(
    "model|signoff sim -j 2 benches/records.toml model --samples 0 --out $runs/model"
    "two_tone|signoff sim -j 2 benches/records.toml two_tone --corner tt --at level=-30,-25 --samples 0 --out $runs/two_tone"
    "tt|signoff sim -j 2 benches/records.toml sp_hg sp_lp wake_hg --corner tt --samples 0 --out $runs/tt"
    "pins|signoff sim -j 2 benches/records.toml pins --corner tt --samples 0 --out $runs/pins"
    "pd_pulse|signoff sim -j 2 benches/records.toml pd_pulse --corner tt,ss_cold,ff_hot --at width=0.05n,0.1n,0.15n,0.2n,0.3n,0.5n --samples 0 --out $runs/pd_pulse"
    "package|signoff sim -j 2 benches/records.toml wake_hg wake_lp supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at l_pkg_vdd=1n --at l_pkg_vss=0.5n --samples 0 --out $runs/package"
    "mode_change|signoff sim -j 2 benches/mode_change.toml mode_lp_hg mode_hg_lp --samples 0 --out $runs/mode_change"
)
# "records.sh report" only writes the tables again from the runs in build/records;
# "records.sh NAME..." runs only the named commands there and keeps the others'
# runs, which must come from the same commit; a command never run is listed so
if [ "${1:-}" != report ]; then
    for name in "$@"; do
        printf '%s\n' "${commands[@]%%|*}" | grep -qx "$name" || { echo "records.sh: no command $name" >&2; exit 1; }
    done
    [ $# -eq 0 ] && rm -rf "$runs"
    mkdir -p "$runs"
    state=$(git rev-parse --short HEAD)
    git diff --quiet HEAD -- ip benches siewake rtl layout || state="$state with uncommitted changes"
    if [ $# -gt 0 ] && [[ "$state" == *uncommitted* ]]; then
        echo "records.sh: some commands alone only on a committed tree, so that the record names one circuit" >&2
        exit 1
    fi
    if [ -f "$runs/commit" ] && [ "$(cat "$runs/commit")" != "$state" ]; then
        # the earlier runs stand if nothing that they simulate has changed since;
        # the record's own script, settings and report are not simulated
        earlier=$(cat "$runs/commit")
        if [[ "$earlier" == *uncommitted* ]] || ! git diff --quiet "$earlier" HEAD -- \
                ip siewake rtl layout benches ':(exclude)benches/records.sh' \
                ':(exclude)benches/records.toml' ':(exclude)benches/records.py'; then
            echo "build/records holds runs of $earlier, not of $state: run them all again" >&2
            exit 1
        fi
        state=$earlier
    fi
    echo "$state" > "$runs/commit"
    for entry in "${commands[@]}"; do
        name=${entry%%|*}
        command=${entry#*|}
        if [ $# -gt 0 ] && [[ " $* " != *" $name "* ]]; then continue; fi
        rm -rf "${runs:?}/$name" "$runs/$name.log" "$runs/$name.status"
        while [ "$(jobs -rp | wc -l)" -ge 3 ]; do sleep 5; done
        ( $command > "$runs/$name.log" 2>&1; echo $? > "$runs/$name.status" ) &
    done
    wait
fi

# Tables and plots
build/venv/bin/python benches/records.py --runs "$runs" --plots doc/plots --tables "$runs" || exit 1

{
    echo "# Long records"
    echo
    echo "Made by \`make records\` on $(date -u +%Y-%m-%d -r "$runs/commit") from commit $(cat "$runs/commit"),"
    echo "with lna_stage, cf_bank, bias_mirror and lna_buffer extracted from their layouts and the"
    echo "sequencer and the bench drivers from SPICE. Each command's exit status is given; signoff"
    echo "exits 1 when a row of its configuration is missed."
    echo
    echo "## Commands"
    echo
    for entry in "${commands[@]}"; do
        name=${entry%%|*}
        if [ -f "$runs/$name.status" ]; then
            echo "- \`${entry#*|}\`: exit $(cat "$runs/$name.status")"
        else
            echo "- \`${entry#*|}\`: not run in this record"
        fi
    done
    echo
    echo "## The model at the corners and at the supply and temperature edges"
    echo
    echo "S21 from the model and from the transistors (the model bench's own AC run), in both modes;"
    echo "the error is the worse of the two. S11, NF, IIP3, compression and wake-up are the model's."
    echo
    cat "$runs/model.md"
    echo
    echo "## C_F against the input match"
    echo
    echo "The model with capacitance added to or taken from the gate, at three corners. C_F here is"
    echo "everything from the gate to ground but C_gs: the fixed unit and the bank, M1's C_gd with its"
    echo "Miller share, and the wiring."
    echo
    cat "$runs/cf.md"
    echo
    echo "## Two tones on the transistors at tt"
    echo
    echo "Tones at 2.44 and 2.45 GHz, high-gain mode, from the last 200 ns of a 300 ns transient."
    echo
    cat "$runs/two_tone.md"
    echo
    for name in pins pd_pulse package mode_change; do
        echo "## $name"
        echo
        cat "$runs/$name/spec/table.md" 2>/dev/null || echo "No table: see the command's status above."
        echo
        grep -E "^$name|^(mode_lp_hg|mode_hg_lp|pins|pd_pulse|wake_hg|wake_lp|supply) " "$runs/$name.log" 2>/dev/null | sed 's/^/    /'
        echo
    done
} > results/records.md
