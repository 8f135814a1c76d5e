#!/usr/bin/env bash
# Design-review runs outside CI: R1 (shift block alone), R3 (input stage and detector
# headroom), R5 (gain stage tail headroom), R7 (gain stage and shifter alone) and B7 (input
# stage alone against input amplitude). Each deck is written for one case; this script writes
# a copy of it per case into build/review, with the kit section, temperature and supplies of
# that case, and runs it there with one ngspice thread. Logs: build/review/DECK_CASE.log.
#
#   benches/review/run_cases.sh                  every deck
#   benches/review/run_cases.sh r5_gain_tail     the named decks only
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/review
mkdir -p "$out"
# bin by finger width, as signoff's ngspice does; without it a w/nf device takes the bin of its total width
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$out/.spiceinit"

# case: kit section, temperature, vdd3, vdd18
declare -A section=([ss_cold]=ss [sf_cold]=sf [fs_hot]=fs [fs_cold]=fs [ff_hot]=ff [tt]=tt [tt_3v0]=tt [tt_3v6]=tt)
declare -A temp=([ss_cold]=-40 [sf_cold]=-40 [fs_hot]=100 [fs_cold]=-40 [ff_hot]=100 [tt]=27 [tt_3v0]=27 [tt_3v6]=27)
declare -A vdd3=([ss_cold]=3.0 [sf_cold]=3.0 [fs_hot]=3.0 [fs_cold]=3.0 [ff_hot]=3.6 [tt]=3.3 [tt_3v0]=3.0 [tt_3v6]=3.6)
declare -A vdd18=([ss_cold]=1.62 [sf_cold]=1.62 [fs_hot]=1.62 [fs_cold]=1.62 [ff_hot]=1.98 [tt]=1.8 [tt_3v0]=1.8 [tt_3v6]=1.8)

run() {
	local deck=$1 case=$2 copy="$out/$1_$2.sp"
	sed -e "s|^\(\.lib .*sky130.lib.spice\"\) .*|\1 ${section[$case]}|" \
	    -e "s|^\.temp .*|.temp ${temp[$case]}|" \
	    -e "s|^\.param vdd3v=.*|.param vdd3v=${vdd3[$case]} vdd18v=${vdd18[$case]}|" \
	    -e "s|^\.param vsupply=.*|.param vsupply=${vdd3[$case]}|" \
	    "benches/review/$deck.sp" > "$copy"
	grep -q "sky130.lib.spice\" ${section[$case]}$" "$copy" || { echo "review: no kit line in $deck" >&2; exit 1; }
	(cd "$out" && ngspice -b "$(basename "$copy")" > "$1_$2.log" 2>&1) || { echo "review: $deck at $case failed, see $out/$1_$2.log" >&2; exit 1; }
	echo "== $deck $case"
	grep -E "^[a-z0-9_]+ += " "$out/$1_$2.log" || { echo "review: $deck at $case printed no figure" >&2; exit 1; }
}

# deck: its cases
declare -A cases=([r1_shift]="ss_cold fs_hot sf_cold fs_cold"
                  [r3_input_headroom]="fs_hot sf_cold ss_cold tt ff_hot"
                  [r5_gain_tail]="ss_cold fs_hot tt ff_hot sf_cold"
                  [r7_gain_shift]="tt ss_cold ff_hot fs_hot sf_cold tt_3v0 tt_3v6"
                  [b7_input_amplitude]="ss_cold sf_cold tt")
decks=${*:-r1_shift r3_input_headroom r5_gain_tail r7_gain_shift b7_input_amplitude}
for deck in $decks; do
	[[ -n ${cases[$deck]:-} ]] || { echo "review: no deck $deck" >&2; exit 1; }
	for case in ${cases[$deck]}; do run "$deck" "$case"; done
done
