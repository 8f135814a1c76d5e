#!/usr/bin/env bash
# Peak resident memory and CPU time of every bench at tt, outside CI: each bench through
# `signoff sim --corner tt -j 1` under /usr/bin/time, whose peak is that of the largest single
# process (one ngspice start) and whose CPU time is the whole bench's. Two mismatch samples for
# the mismatch benches, the fewest that signoff takes. Each run has its own folder,
# OUT/CONFIG_BENCH, with its log beside it; at most two run at once. Prints one line a bench and
# exits non-zero if a run failed or gave no time, or if any peak reaches 1 GB.
#
#   benches/review/memory.sh                 every bench of every configuration
#   BENCHES="prbs model" benches/review/memory.sh
set -uo pipefail
cd "$(dirname "$0")/../.."
out=${OUT:-build/memory}
limit_kb=$((1024 * 1024))
mkdir -p "$out"

# CONFIG:BENCH of every bench, from the configurations
runs=()
for config in signoff/*.toml; do
	[[ $config == *.limits.toml ]] && continue
	for bench in $(sed -n 's/^\[\[bench\]\]$/&/; /^\[\[bench\]\]$/{n; s/^name = "\(.*\)"$/\1/p}' "$config"); do
		if [[ -n ${BENCHES:-} && " $BENCHES " != *" $bench "* ]]; then continue; fi
		runs+=("$config:$bench")
	done
done
((${#runs[@]})) || { echo "memory: no bench found" >&2; exit 1; }

run_one() {
	local config=$1 bench=$2 name samples=()
	name=$(basename "$config" .toml)_$bench
	case $bench in edges|offset) samples=(--samples 2) ;; esac
	/usr/bin/time -o "$out/$name.time" -f "%M %U %S %e" \
		signoff sim "$config" "$bench" --corner tt -j 1 "${samples[@]}" --out "$out/$name" \
		> "$out/$name.log" 2>&1
}

running=0
for item in "${runs[@]}"; do
	run_one "${item%%:*}" "${item#*:}" &
	running=$((running + 1))
	if ((running >= 2)); then
		wait -n
		running=$((running - 1))
	fi
done
wait

failed=0
printf '%-34s %10s %10s %9s\n' "configuration bench" "peak, MB" "CPU, s" "wall, s"
for item in "${runs[@]}"; do
	config=${item%%:*}
	bench=${item#*:}
	name=$(basename "$config" .toml)_$bench
	# a missed row exits 1 and still measures; no value, an error or a crash does not
	if grep -q 'exited with non-zero status [2-9]' "$out/$name.time" 2>/dev/null ||
		grep -q -e ', not measured' -e 'SIGNOFF ERROR' "$out/$name.log" 2>/dev/null; then
		echo "memory: $name failed (see $out/$name.log)" >&2
		failed=1
		continue
	fi
	read -r peak user system wall < <(tail -n 1 "$out/$name.time" 2>/dev/null)
	if ! [[ ${peak:-} =~ ^[0-9]+$ ]]; then
		echo "memory: no time for $name (see $out/$name.log)" >&2
		failed=1
		continue
	fi
	awk -v name="$(basename "$config" .toml) $bench" -v peak="$peak" -v cpu="$user + $system" -v wall="$wall" \
		'BEGIN { split(cpu, t, " [+] "); printf "%-34s %10.0f %10.1f %9.1f\n", name, peak / 1024, t[1] + t[2], wall }'
	((peak < limit_kb)) || { echo "memory: $name peaks at $peak kB, 1 GB or more" >&2; failed=1; }
done
exit $failed
