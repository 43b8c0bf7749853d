#!/usr/bin/env bash
# dantenna transit time reproduction
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
kit=$(cd "$PDK_ROOT/$PDK" && pwd)
models=$kit/libs.tech/ngspice/models
load=3e-12
iovdd=3.3
export POINTS=${POINTS:-30000}

fail() {
    echo "FAIL: $*" >&2
    exit 1
}

# check the tools and the kit
command -v ngspice > /dev/null || fail "ngspice is not on the PATH"
command -v envsubst > /dev/null || fail "envsubst (GNU gettext) is not on the PATH"
for file in "$models/diodes.lib" "$models/cornerDIO.lib" "$kit/libs.tech/ngspice/.spiceinit" \
    "$kit/libs.ref/sg13g2_io/spice/sg13g2_io.spi"; do
    test -f "$file" || fail "missing $file"
done
version=$(ngspice -v | grep -o 'ngspice-[0-9][0-9.]*' | head -n 1)
echo "== $version"
[[ $version == ngspice-45* ]] || echo "note: the figures in doc/dantenna_transit_time.md were printed by ngspice-45"

# make the work folder outside the repository and the kit
work=$(mktemp -d "${TMPDIR:-/tmp}/dantenna.XXXXXX")
work=$(cd "$work" && pwd)
repository=$(cd "$here/../.." && pwd)
for root in "$repository" "$kit"; do
    if [[ $work/ == "$root"/* ]]; then
        fail "work folder $work lies inside $root; set TMPDIR elsewhere"
    fi
done
echo "== work folder $work"

# copy diodes.lib with tt = 0 on the darea and dperim cards alone
mkdir -p "$work/models/corrected" "$work/models/relative"
sed -E '/^\.MODEL[[:space:]]+(darea|dperim)[[:space:]]/s/tt=7\.009E-007/tt=0/' "$models/diodes.lib" \
    > "$work/models/corrected/diodes.lib"
edited=$({ diff "$models/diodes.lib" "$work/models/corrected/diodes.lib" || true; } | awk '$1 == ">" {print $3}' | sort | xargs)
[[ $edited == "darea dperim" ]] || fail "the tt edit changed the cards '$edited', expected darea and dperim"

# copy cornerDIO.lib with every include by absolute path
# A relative include would find the kit's diodes.lib first, because the kit's .spiceinit puts the kit's models
# folder on the sourcepath ahead of the including file's own folder.
sed -E -e "s#^([[:space:]]*\.include[[:space:]]+)\"?diodes\.lib\"?#\1\"$work/models/corrected/diodes.lib\"#I" \
    -e "s#^([[:space:]]*\.include[[:space:]]+)\"?([^\"/[:space:]]+)\"?#\1\"$models/\2\"#I" \
    "$models/cornerDIO.lib" > "$work/models/corrected/cornerDIO.lib"
if grep -Eiq '^[[:space:]]*\.include[[:space:]]+"?[^"/[:space:]]' "$work/models/corrected/cornerDIO.lib"; then
    fail "a relative include is left in $work/models/corrected/cornerDIO.lib"
fi
grep -q "\"$work/models/corrected/diodes.lib\"" "$work/models/corrected/cornerDIO.lib" ||
    fail "the corrected cornerDIO.lib misses diodes.lib"

# copy cornerDIO.lib unchanged beside the corrected diodes.lib, to show the sourcepath trap
cp "$models/cornerDIO.lib" "$work/models/corrected/diodes.lib" "$work/models/relative/"

# run one deck template in a folder of its own: run NAME TEMPLATE [DIODE_LIB]
run() {
    local folder=$work/runs/$1
    mkdir -p "$folder"
    cp "$kit/libs.tech/ngspice/.spiceinit" "$folder/"
    DIODE_LIB=${3:-} envsubst '$PDK_ROOT $DIODE_LIB $POINTS' < "$here/$2.sp" > "$folder/$2.sp"
    echo "-- $1: ngspice -b $2.sp"
    local TIMEFORMAT='%R %U %S'
    { time (cd "$folder" && ngspice -b "$2.sp" > run.log 2>&1 || echo "ngspice exit $?" >> run.log); } 2> "$folder/time"
    local broken="couldn't be loaded|Unknown model type|Error on line|no simulations run|ngspice exit"
    if grep -Eq "$broken" "$folder/run.log"; then
        grep -E "$broken" "$folder/run.log" | head -n 5 >&2
        fail "$1 did not load or run; see $folder/run.log"
    fi
}

# read tt back from showmod: transit NAME prints "model tt" pairs
transit() {
    awk '$1 == "model" {model = $2} $1 == "tt" {print model, $2}' "$work/runs/$1/run.log"
}

# expect NAME MODEL VALUE
expect_tt() {
    local value
    value=$(transit "$1" | awk -v model="$2" '$1 == model {print $2}')
    awk -v found="$value" -v wanted="$3" 'BEGIN {exit !(found != "" && found + 0 == wanted + 0)}' ||
        fail "$1: showmod reads $2 tt = '${value}', expected $3"
    printf '   %-8s tt = %s\n' "$2" "$value"
}

echo "== transit times"
run kit model_tt "$models/cornerDIO.lib"
run relative model_tt "$work/models/relative/cornerDIO.lib"
run corrected model_tt "$work/models/corrected/cornerDIO.lib"
run second_definition second_definition
for name in kit relative corrected second_definition; do
    echo "   $name"
    case $name in
        corrected) expect_tt $name darea 0; expect_tt $name dperim 0 ;;
        *) expect_tt $name darea 7.009e-07; expect_tt $name dperim 7.009e-07 ;;
    esac
    if [[ $name != second_definition ]]; then
        expect_tt $name dparea 1e-12
        expect_tt $name dpperim 1e-12
    fi
done
if grep -iq "warning" "$work/runs/second_definition/run.log"; then
    echo "   second_definition: ngspice warns:"
    grep -i "warning" "$work/runs/second_definition/run.log" | sed 's/^/     /'
else
    echo "   second_definition: ngspice prints no warning"
fi

echo "== reverse sweep"
run sweep reverse_sweep
card() {
    grep -Ei "^\.MODEL[[:space:]]+$1[[:space:]]" "$models/diodes.lib" | sed -E 's/[()]/ /g; s/[[:space:]]*=[[:space:]]*/=/g'
}
for temp in 25 85; do
    test -s "$work/runs/sweep/sweep_$temp.txt" || fail "the sweep at $temp C wrote no data"

    # find the step: the one point short of 0 V where the current falls tenfold or more towards 0 V
    awk -v temp="$temp" -v darea="$(card darea)" -v dperim="$(card dperim)" '
        function parse(text, prefix,   words, i, pair) {
            split(text, words, /[[:space:]]+/)
            for (i in words)
                if (split(words[i], pair, "=") == 2)
                    parameter[prefix, tolower(pair[1])] = pair[2] + 0
        }
        # compute the breakdown voltage as ngspice 45 does at level 1 (diotemp.c), with ibv not scaled by area
        # and eg at its default of 1.11 eV, since the cards set none
        function breakdown(prefix, area,   bv, n, nbv, tnom, xti, vt, csat, cbv, xbv, xcbv, iter) {
            tnom = parameter[prefix, "tnom"] + 273.15
            n = parameter[prefix, "n"]
            nbv = parameter[prefix, "nbv"]
            xti = parameter[prefix, "xti"]
            vt = boltzmann * kelvin / charge
            csat = parameter[prefix, "is"] * area * exp((kelvin / tnom - 1) * 1.11 / (n * vt) + xti / n * log(kelvin / tnom))
            bv = parameter[prefix, "bv"] - parameter[prefix, "tcv"] * (kelvin - tnom)
            cbv = parameter[prefix, "ibv"]
            xbv = bv - nbv * vt * log(1 + cbv / csat)
            for (iter = 0; iter < 25; iter++) {
                xbv = bv - nbv * vt * log(cbv / csat + 1 - xbv / vt)
                xcbv = csat * (exp((bv - xbv) / (nbv * vt)) - 1 + xbv / vt)
                if (xcbv - cbv <= 1e-3 * cbv && cbv - xcbv <= 1e-3 * cbv)
                    break
            }
            saturation[prefix] = csat
            return xbv
        }
        function magnitude(x) { return x < 0 ? -x : x }
        BEGIN {
            boltzmann = 1.38064852e-23; charge = 1.6021766208e-19
            kelvin = temp + 273.15
            parse(darea, "darea"); parse(dperim, "dperim")
        }
        NR > 1 {
            count++
            volts[count] = $1; gate[count] = $2; area_current[count] = $3; perimeter_current[count] = $4; dcn[count] = $6
        }
        END {
            steps = 0
            for (i = 1; i < count; i++)
                if (volts[i + 1] < -1e-4 && magnitude(gate[i]) >= 10 * magnitude(gate[i + 1])) {
                    steps++
                    below = i
                }
            if (steps != 1) {
                printf "FAIL: %d steps in the sweep at %s C, expected one\n", steps, temp
                exit 1
            }
            i = below
            vt = boltzmann * kelvin / charge
            edge = -3 * parameter["darea", "n"] * vt
            xbv_area = breakdown("darea", 0.64 * 0.48)
            xbv_perimeter = breakdown("dperim", (0.64 + 0.48) / 0.5)
            predicted = -saturation["darea"] * exp(-(xbv_area + volts[i]) / (parameter["darea", "nbv"] * vt)) + 1e-12 * volts[i]
            printf "   %s C: step between %.0f mV (%.4e A) and %.0f mV (%.4e A), ratio %.0f\n", temp,
                volts[i] * 1e3, gate[i], volts[i + 1] * 1e3, gate[i + 1], gate[i] / gate[i + 1]
            printf "   %s C: -3 n Vt of darea = %.2f mV\n", temp, edge * 1e3
            printf "   %s C: sg13g2_DCNDiode diode (114 times the area) at %.0f mV: %.4e A\n", temp, volts[i] * 1e3, dcn[i]
            printf "   %s C: computed breakdown voltage darea %.2f V, dperim %.2f V\n", temp, xbv_area, xbv_perimeter
            printf "   %s C: darea at %.0f mV by the breakdown formula %.4e A, simulated %.4e A\n", temp,
                volts[i] * 1e3, predicted, area_current[i]
            printf "   %s C: darea current step %.4e A, so tt x step = %.4e C\n", temp,
                area_current[i + 1] - area_current[i], parameter["darea", "tt"] * (area_current[i + 1] - area_current[i])
            perimeter_step = perimeter_current[i + 1] - perimeter_current[i] - 1e-12 * (volts[i + 1] - volts[i])
            printf "   %s C: dperim current step beyond gmin x 1 mV %.2e A\n", temp, perimeter_step
            if (!(volts[i] < edge && edge <= volts[i + 1])) {
                printf "FAIL: the step at %s C does not bracket -3 n Vt\n", temp
                exit 1
            }
            if (gate[i] / gate[i + 1] < 100 || xbv_area >= 0) {
                printf "FAIL: at %s C the step is under a hundredfold or the darea breakdown voltage is not negative\n", temp
                exit 1
            }
            if (magnitude(predicted / area_current[i] - 1) > 0.01) {
                printf "FAIL: at %s C the breakdown formula misses the simulated darea current by over 1 percent\n", temp
                exit 1
            }
            if (magnitude(perimeter_step) > 1e-16) {
                printf "FAIL: at %s C dperim steps as well\n", temp
                exit 1
            }
            if (magnitude(dcn[i] / gate[i] - 1) > 0.01) {
                printf "FAIL: at %s C the larger diode carries a different current below the step\n", temp
                exit 1
            }
        }' "$work/runs/sweep/sweep_$temp.txt" || exit 1
done

# summarise one transient run: time steps, crawl, end, and the load charge against C x dV
summary() {
    awk -v load="$load" '
        NR > 1 {
            count++
            if (count == 1) {
                first = $2
            } else {
                step = $1 - time
                if (time >= 1e-9 && (smallest == "" || step < smallest)) { smallest = step; at = $1 }
                if (step < 1e-14) {
                    crawl++
                    if (crawl == 1) { crawl_from = $1; low = $2; high = $2 }
                    crawl_to = $1
                    if ($2 < low) low = $2
                    if ($2 > high) high = $2
                }
                charge += ($3 + current) / 2 * step
            }
            time = $1; pad = $2; current = $3
        }
        END {
            printf "points %d\nend %.6e\nsmallest %.3e\nsmallest_at %.6e\n", count, time, smallest, at
            printf "crawl %d\ncrawl_from %.6e\ncrawl_to %.6e\n", crawl, crawl_from, crawl_to
            printf "crawl_low %.4f\ncrawl_high %.4f\n", low, high
            printf "pad_start %.6e\npad_end %.6f\n", first, pad
            printf "charge %.6e\nswing_charge %.6e\n", charge, load * (pad - first)
        }' "$1"
}

# field NAME KEY
field() {
    awk -v key="$2" '$1 == key {print $2}' "$work/runs/$1/summary"
}

# report NAME: completion, times and messages of one transient run
report() {
    local folder=$work/runs/$1
    test -s "$folder/pad.txt" || fail "$1 wrote no pad data"
    summary "$folder/pad.txt" > "$folder/summary"
    read -r wall user system < "$folder/time"
    printf '   %s: ended at %.4g ns after %d points, CPU %.1f s, wall %.1f s\n' "$1" \
        "$(awk -v t="$(field "$1" end)" 'BEGIN {print t * 1e9}')" "$(field "$1" points)" \
        "$(awk -v u="$user" -v s="$system" 'BEGIN {print u + s}')" "$wall"
    printf '   %s: smallest time step after the edge starts %s s at %.4g ns\n' "$1" "$(field "$1" smallest)" \
        "$(awk -v t="$(field "$1" smallest_at)" 'BEGIN {print t * 1e9}')"
    if [[ $(field "$1" crawl) -gt 0 ]]; then
        printf '   %s: %d steps under 1e-14 s between %.4g and %.4g ns, pad from %s to %s V\n' "$1" \
            "$(field "$1" crawl)" "$(awk -v t="$(field "$1" crawl_from)" 'BEGIN {print t * 1e9}')" \
            "$(awk -v t="$(field "$1" crawl_to)" 'BEGIN {print t * 1e9}')" "$(field "$1" crawl_low)" "$(field "$1" crawl_high)"
    fi
    grep -E -i "trouble with node|timestep too small|condition met|simulation interrupted|aborted" "$folder/run.log" |
        sort -u | sed 's/^ */     ngspice: /' || true
}

# junction voltage of the sg13g2_DCNDiode and clamp gate darea diodes where a run ended: junction NAME COLUMN
junction() {
    awk -v column="$2" '$1 == "vd" {print $(column + 1)}' "$work/runs/$1/run.log"
}

echo "== sg13g2_IOPadOut4mA rising edge at 85 C, kit models, at most $POINTS time points"
run out4ma_kit out4ma_rise "$models/cornerDIO.lib"
expect_tt out4ma_kit darea 7.009e-07
expect_tt out4ma_kit dperim 7.009e-07
report out4ma_kit
awk -v t="$(field out4ma_kit end)" 'BEGIN {exit !(t < 9.99e-9)}' || fail "the kit's models reached 10 ns"
[[ $(field out4ma_kit crawl) -gt 0 ]] || fail "the kit's models took no time step under 1e-14 s"
edge=$(awk -v n="$(card darea | grep -o ' n=[^ ]*' | cut -d= -f2)" \
    'BEGIN {printf "%.6f", -3 * n * 1.38064852e-23 * (85 + 273.15) / 1.6021766208e-19}')
dcn=$(junction out4ma_kit 1)
gate=$(junction out4ma_kit 2)
printf '   out4ma_kit: junction at the end, sg13g2_DCNDiode darea %s V (-3 n Vt = %s V), clamp gate darea %s V\n' \
    "$dcn" "$edge" "$gate"
awk -v v="$dcn" -v e="$edge" 'BEGIN {d = v - e; exit !(d < 5e-4 && d > -5e-4)}' ||
    fail "the sg13g2_DCNDiode junction is not held at -3 n Vt where the kit's run ended"

echo "== sg13g2_IOPadOut4mA rising edge at 85 C, darea and dperim at tt = 0"
run out4ma_corrected out4ma_rise "$work/models/corrected/cornerDIO.lib"
expect_tt out4ma_corrected darea 0
expect_tt out4ma_corrected dperim 0
report out4ma_corrected
awk -v t="$(field out4ma_corrected end)" 'BEGIN {exit !(t >= 9.99e-9)}' || fail "the corrected models stopped short of 10 ns"
awk -v s="$(field out4ma_corrected smallest)" 'BEGIN {exit !(s >= 1e-14)}' ||
    fail "the corrected models took a time step under 1e-14 s"
# compare the pad of both runs where the kit's run began to crawl
start=$(field out4ma_kit crawl_from)
pad_corrected=$(awk -v at="$start" 'NR > 1 && $1 >= at {printf "%.4f", before + ($2 - before) * (at - time) / ($1 - time); exit}
    NR > 1 {time = $1; before = $2}' "$work/runs/out4ma_corrected/pad.txt")
printf '   pad at %.4g ns: kit models %s V, corrected %s V\n' "$(awk -v t="$start" 'BEGIN {print t * 1e9}')" \
    "$(field out4ma_kit crawl_low)" "$pad_corrected"
awk -v a="$(field out4ma_kit crawl_low)" -v b="$pad_corrected" 'BEGIN {d = a - b; exit !(d < 1e-3 && d > -1e-3)}' ||
    fail "the two runs part before the kit's run begins to crawl"

charge=$(field out4ma_corrected charge)
swing=$(field out4ma_corrected swing_charge)
printf '   out4ma_corrected: pad %s V to %s V, load charge %s C, C x dV %s C, C x %s V %s C\n' \
    "$(field out4ma_corrected pad_start)" "$(field out4ma_corrected pad_end)" "$charge" "$swing" "$iovdd" \
    "$(awk -v c="$load" -v v="$iovdd" 'BEGIN {printf "%.6e", c * v}')"
awk -v q="$charge" -v s="$swing" 'BEGIN {r = q / s - 1; exit !(r < 1e-3 && r > -1e-3)}' ||
    fail "the load charge misses C x dV by 0.1 percent or more"

echo "== done: every run behaved as doc/dantenna_transit_time.md says; logs stay in $work"
