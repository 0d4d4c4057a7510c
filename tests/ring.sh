#!/bin/sh
set -u

kind=ring
. "$(dirname "$0")/layout_tests.sh"

# painted layouts
RING_LIB=$root/lib RING_OUT=$work/layouts magic_batch "$cases/painted.tcl" "$work/painted.log"
grep '^paint ' "$work/painted.log" | grep -v ': written$' | sed 's/^/ring tests: /'
[ -s "$work/layouts/closed.gds" ] || echo "ring tests: the painted layouts were not written"

# broken layouts
broken_layouts closed

layout_path() {
    case $1 in
        painted:*) echo "$work/layouts/${1#painted:}.gds" ;;
        truncated:*) echo "$work/layouts/truncated_${1#truncated:}.gds" ;;
        text) echo "$work/layouts/text.gds" ;;
        *) echo "$work/layouts/no_such_layout.gds" ;;
    esac
}

# Every phrase of REASON, split at " | ", must be found on a later line than
# the phrase before it.
reason_found() {
    rest=$2
    after=0
    while [ -n "$rest" ]; do
        case $rest in
            *' | '*) phrase=${rest%% | *}; rest=${rest#* | } ;;
            *) phrase=$rest; rest= ;;
        esac
        line=$(awk -v after="$after" -v phrase="$phrase" \
            'NR > after && index($0, phrase) { print NR; exit }' "$1")
        [ -n "$line" ] || return 1
        after=$line
    done
    return 0
}

# the state of each ring in the order printed
states() {
    sed -n -E "s/^ring $2 (ring[a-z0-9_]*): (.*)$/\1 \2/p" "$1" | sed -E \
        -e 's/^([a-z0-9_]+) closed, but.*/\1 outside/' \
        -e 's/^([a-z0-9_]+) (closed|open|not found).*/\1 \2/' | paste -sd, - | sed 's/,/, /g'
}

# cases
unexpected=0
count=0
printf '%-22s %-9s %-9s %-10s %s\n' case expected actual verdict rings
while read -r name layout cell parameters expect reason; do
    case $name in ''|'#'*) continue ;; esac
    count=$((count + 1))
    output=$work/$name.out
    "$check" ring "$(layout_path "$layout")" "$cell" "$cases/$parameters" >"$output" 2>&1
    if [ $? -eq 0 ]; then actual=pass; else actual=fail; fi

    verdict=ok
    [ "$actual" = "$expect" ] || verdict=UNEXPECTED
    last=$(tail -n 1 "$output")
    [ "$last" = "ring $cell: $actual" ] || verdict=UNEXPECTED
    if [ "$reason" != "-" ] && ! reason_found "$output" "$reason"; then
        verdict=UNEXPECTED
    fi
    rings=$(states "$output" "$cell")

    printf '%-22s %-9s %-9s %-10s %s\n' "$name" "$expect" "$actual" "$verdict" "${rings:--}"
    if [ "$verdict" != ok ]; then
        unexpected=$((unexpected + 1))
        [ "$reason" = "-" ] || echo "    expected the reason: $reason"
        sed 's/^/    /' "$output"
    fi
done <"$cases/cases"

echo "ring tests: $count cases, $unexpected unexpected, $(( $(date +%s) - started )) s"
[ "$count" -gt 0 ] && [ "$unexpected" -eq 0 ]
