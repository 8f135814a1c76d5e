#!/usr/bin/env bash
# Design-review runs outside CI: the shortest whole-macro benches, cmsweep and stress, at the
# supply and temperature combinations that the five corners leave out. Each case is one corner
# of signoff/indrx130.toml, for its kit section and its res and cap, with vdd, vdd18 and temp
# set through `signoff sim --at`. Each run has its own folder, OUT/CASE_BENCH, with its log in
# OUT/CASE_BENCH.log; at most two run at once.
#
#   benches/review/crossings.sh            run every case, then print and judge the figures
#   benches/review/crossings.sh --report   print and judge the figures of the last runs only
#
# OUT defaults to build/crossings. CASES and BENCHES narrow the runs and the report to some of
# the cases and benches, for example BENCHES=stress. The script exits non-zero if a run fails,
# prints no figure, or misses a row.
set -uo pipefail
cd "$(dirname "$0")/../.."
out=${OUT:-build/crossings}
config=signoff/indrx130.toml

# case: corner, then the --at settings (vdd is vdd3, vdd18 the core supply)
declare -A corner=([ff_cold]=ff_hot [ss_hot]=ss_cold [ss_hot_3v0_1v62]=ss_cold [tt_3v0_1v98]=tt
                   [tt_3v6_1v62]=tt [fs_cold]=fs_hot [sf_hot]=sf_cold)
declare -A at=([ff_cold]="vdd=3.0 vdd18=1.62 temp=-40"
               [ss_hot]="vdd=3.6 vdd18=1.98 temp=100"
               [ss_hot_3v0_1v62]="temp=100"
               [tt_3v0_1v98]="vdd=3.0 vdd18=1.98"
               [tt_3v6_1v62]="vdd=3.6 vdd18=1.62"
               [fs_cold]="temp=-40"
               [sf_hot]="temp=100")
# vdd18 of each case, for the stress judgement
declare -A vdd18=([ff_cold]=1.62 [ss_hot]=1.98 [ss_hot_3v0_1v62]=1.62 [tt_3v0_1v98]=1.98
                  [tt_3v6_1v62]=1.62 [fs_cold]=1.62 [sf_hot]=1.62)
cases=${CASES:-ff_cold ss_hot ss_hot_3v0_1v62 tt_3v0_1v98 tt_3v6_1v62 fs_cold sf_hot}
benches=${BENCHES:-cmsweep stress}

run_one() {
	local case=$1 bench=$2 args=() setting
	for setting in ${at[$case]}; do args+=(--at "$setting"); done
	signoff sim "$config" "$bench" --corner "${corner[$case]}" "${args[@]}" -j 1 \
		--out "$out/${case}_$bench" > "$out/${case}_$bench.log" 2>&1
}

if [[ ${1:-} != --report ]]; then
	mkdir -p "$out"
	failed=0 running=0
	for case in $cases; do
		for bench in $benches; do
			echo "crossings: $case $bench (--corner ${corner[$case]} ${at[$case]})"
			run_one "$case" "$bench" &
			running=$((running + 1))
			if ((running >= 2)); then
				wait -n || failed=1
				running=$((running - 1))
			fi
		done
	done
	while ((running > 0)); do
		wait -n || failed=1
		running=$((running - 1))
	done
	# signoff sim also exits non-zero for a missed row, so the report below tells the two apart
	((failed == 0)) || echo "crossings: signoff sim exited non-zero for a run (a missed row or a failed run)" >&2
fi

# the figure NAME of a run, as its measurement printed it in each part's post.log: the largest
# over the parts, and nothing when a part printed none
figure() {
	local case=$1 bench=$2 name=$3 log value values=()
	for log in "$out/${case}_$bench"/spec/"$bench"/*/post.log; do
		value=$(grep -E "^$name = " "$log" 2>/dev/null | tail -1 | sed -E 's/.* = //')
		[[ -n $value ]] || return 0
		values+=("$value")
	done
	printf '%s\n' "${values[@]}" | sort -g | tail -1
}

status=0
judge() {  # case, bench, figure, limit: a figure passes at or under its limit
	local value verdict
	value=$(figure "$1" "$2" "$3")
	if [[ -z $value ]]; then
		verdict="FAIL (no figure)"; status=1
	elif awk -v v="$value" -v m="$4" 'BEGIN { exit !(v <= m) }'; then
		verdict="pass (max $4)"
	else
		verdict="FAIL (max $4)"; status=1
	fi
	printf '%-12s %-8s %-21s %-9s %s\n' "$1" "$2" "$3" "${value:--}" "$verdict"
}

for case in $cases; do
	for bench in $benches; do
		log=$out/${case}_$bench.log
		# signoff prints a row line for each row that the bench carries, and a run with an
		# ngspice error or a failed measurement has none
		if ! grep -q "^row " "$log" 2>/dev/null || grep -qE "Error|ERROR|Traceback|missed measure|void" "$log" \
			|| grep -qiE "^error|fatal|singular|timestep too small" "$out/${case}_$bench"/spec/"$bench"/*/run.log; then
			echo "crossings: $case $bench did not run cleanly, see $log" >&2
			status=1
		fi
	done
	if [[ " $benches " == *" cmsweep "* ]]; then
		judge "$case" cmsweep errors 0
		judge "$case" cmsweep tpd_max_ns 2.2
	fi
	[[ " $benches " == *" stress "* ]] || continue
	judge "$case" stress out_high_vdd3_low_ns 0
	if [[ ${vdd18[$case]} == 1.98 ]]; then
		judge "$case" stress core_vmax 1.98
	else
		# core_stress is judged only where vdd18 is at 1.98 V; below it, core_vmax is read
		# against vdd18 itself, as how far anything is held past the core rail
		vmax=$(figure "$case" stress core_vmax)
		[[ -n $vmax ]] || { echo "crossings: $case stress printed no core_vmax" >&2; status=1; }
		printf '%-12s %-8s %-21s %-9s %s\n' "$case" stress core_vmax "${vmax:--}" \
			"$(awk -v v="${vmax:-0}" -v r="${vdd18[$case]}" 'BEGIN { printf "%+.4f V past vdd18 (%s V)", v - r, r }')"
	fi
	printf '%-12s %-8s %-21s %s\n' "$case" stress core_vpeak "$(figure "$case" stress core_vpeak)"
	# the worst pair, and the three highest of the stretches held 0.1 mV or more over 1.98 V
	# (at vdd18 1.98 V a pair at the rail reads a few uV over it), with their count
	post=$(cat "$out/${case}_stress"/spec/stress/*/post.log 2>/dev/null)
	grep -E "^core_vmax across" <<< "$post" | sed "s/^/$case    /"
	held=$(grep -E "^stress: .* held" <<< "$post" | awk '$6 >= 1.9801' || true)
	if [[ -n $held ]]; then
		echo "$case    $(wc -l <<< "$held") stretches held 0.1 mV or more over 1.98 V, the highest:"
		sort -t' ' -k6,6gr <<< "$held" | head -3 | sed "s/^/$case      /"
	fi
done
exit $status
