# ============================================================================
# usage.sh  CPU-minutes and ngspice runs of each test step
# ============================================================================
# Sourced by run.sh. The times builtin must run in the sourcing shell, never
# in a pipe or a command substitution, whose subshell has children of its own.

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
# A shim ahead of ngspice on PATH adds a line to FOLDER/ngspice.count for
# each run and then becomes the real ngspice.
count_ngspice() {
    local folder real
    folder=$(cd "$1" && pwd) || return 1
    real=$(command -v ngspice) || { echo "usage.sh: ngspice not found"; return 1; }
    [ "$real" != "$folder/bin/ngspice" ] || { echo "usage.sh: the shim is already first on PATH"; return 1; }
    mkdir -p "$folder/bin"
    cat > "$folder/bin/ngspice" <<SHIM
#!/bin/sh
echo "\$*" >> "$folder/ngspice.count"
exec "$real" "\$@"
SHIM
    chmod +x "$folder/bin/ngspice"
    export PATH="$folder/bin:$PATH"
    : > "$folder/ngspice.count"
}

ngspice_runs() {
    wc -l < "$1/ngspice.count"
}

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------
# children's user plus system time in a file written by times, in
# hundredths of a second, or the word garbled
cpu_hundredths() {
    awk 'NR == 2 {
        total = 0
        for (i = 1; i <= 2; i++) {
            if (!match($i, /^[0-9]+m[0-9]+\.[0-9]+s$/)) { print "garbled"; done = 1; exit }
            split($i, part, "m")
            total += part[1] * 60 + substr(part[2], 1, length(part[2]) - 1)
        }
        printf "%d\n", total * 100 + 0.5
        done = 1
    }
    END { if (!done) print "garbled" }' "$1"
}

# hundredths of a second as minutes with two decimals
minutes() {
    local rounded=$((($1 + 30) / 60))
    printf '%d.%02d' $((rounded / 100)) $((rounded % 100))
}

# ----------------------------------------------------------------------------
# Usage of each step
# ----------------------------------------------------------------------------
start_usage() {
    usage_folder=$1
    times > "$usage_folder/times.txt"
    mark_cpu=$(cpu_hundredths "$usage_folder/times.txt")
    mark_runs=$(ngspice_runs "$usage_folder")
    cpu_total=0
    runs_total=0
}

# CPU-minutes and ngspice runs since the last call, into spent; a time that
# can't be read leaves cpu_total garbled
usage() {
    local cpu runs
    times > "$usage_folder/times.txt"
    cpu=$(cpu_hundredths "$usage_folder/times.txt")
    runs=$(ngspice_runs "$usage_folder")
    if ! [[ $cpu =~ ^[0-9]+$ && $mark_cpu =~ ^[0-9]+$ && $runs =~ ^[0-9]+$ ]]; then
        spent="[CPU time unreadable]"
        cpu_total=garbled
        return
    fi
    local hundredths=$((cpu - mark_cpu)) started=$((runs - mark_runs))
    [ "$cpu_total" = garbled ] || cpu_total=$((cpu_total + hundredths))
    runs_total=$((runs_total + started))
    mark_cpu=$cpu
    mark_runs=$runs
    spent="[$(minutes $hundredths) CPU-min, $started ngspice runs]"
}
