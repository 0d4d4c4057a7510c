#!/bin/sh
set -u

kind=centroid
. "$(dirname "$0")/layout_tests.sh"

# layouts from the pair tiler
for cell in $(awk '!/^#/ && $2 ~ /^tiled:/ { sub(/^tiled:/, "", $2); print $2 }' "$cases/cases" | sort -u); do
    CENTROID_LIB=$root/lib CENTROID_PARAMETERS=$cases/pairs.tcl CENTROID_CELL=$cell \
    CENTROID_OUT=$work/layouts \
        magic_batch "$cases/build.tcl" "$work/build_$cell.log"
    if [ $? -ne 0 ] || [ ! -s "$work/layouts/$cell.gds" ]; then
        echo "centroid tests: the pair tiler did not build $cell:"
        grep "^build $cell" "$work/build_$cell.log" || tail -n 5 "$work/build_$cell.log"
    fi
done

# painted layouts
CENTROID_OUT=$work/layouts magic_batch "$cases/painted.tcl" "$work/painted.log" ||
    echo "centroid tests: the painted layouts were not all written"

# broken layouts
broken_layouts good
if [ -s "$work/layouts/good.gds" ]; then
    # HEADER and BGNLIB always take 34 bytes, so byte 36 is the type of LIBNAME
    cp "$work/layouts/good.gds" "$work/layouts/corrupted_good.gds"
    printf '\167' | dd of="$work/layouts/corrupted_good.gds" bs=1 seek=36 conv=notrunc 2>/dev/null
fi

layout_path() {
    case $1 in
        tiled:*) echo "$work/layouts/${1#tiled:}.gds" ;;
        painted:*) echo "$work/layouts/${1#painted:}.gds" ;;
        truncated:*) echo "$work/layouts/truncated_${1#truncated:}.gds" ;;
        corrupted:*) echo "$work/layouts/corrupted_${1#corrupted:}.gds" ;;
        text) echo "$work/layouts/text.gds" ;;
        *) echo "$work/layouts/no_such_layout.gds" ;;
    esac
}

# An offset of x+ or x- asks for that sign of the x offset, y+ or y- for y,
# 0 for no offset at all, and a dot for no offset line.
offset_agrees() {
    line=$(grep -o 'offset ([-+0-9.]*, [-+0-9.]*) um' "$1" | head -n 1)
    x=$(echo "$line" | sed 's/offset (\([-+0-9.]*\), .*/\1/')
    y=$(echo "$line" | sed 's/.*, \([-+0-9.]*\)) um/\1/')
    case $2 in
        .) return 0 ;;
        0) [ "$x" = "+0.0000" ] && [ "$y" = "+0.0000" ] ;;
        x+) case $x in +0.0000) return 1 ;; +*) return 0 ;; *) return 1 ;; esac ;;
        x-) case $x in -*) return 0 ;; *) return 1 ;; esac ;;
        y+) case $y in +0.0000) return 1 ;; +*) return 0 ;; *) return 1 ;; esac ;;
        y-) case $y in -*) return 0 ;; *) return 1 ;; esac ;;
        *) return 1 ;;
    esac
}

# cases
unexpected=0
count=0
printf '%-20s %-9s %-9s %-10s %s\n' case expected actual verdict offset
while read -r name layout cell parameters expect offset reason; do
    case $name in ''|'#'*) continue ;; esac
    count=$((count + 1))
    output=$work/$name.out
    "$check" centroid "$(layout_path "$layout")" "$cell" "$cases/$parameters" >"$output" 2>&1
    if [ $? -eq 0 ]; then actual=pass; else actual=fail; fi

    verdict=ok
    [ "$actual" = "$expect" ] || verdict=UNEXPECTED
    if [ "$reason" != "-" ] && ! grep -qF -- "$reason" "$output"; then
        verdict=UNEXPECTED
    fi
    offset_agrees "$output" "$offset" || verdict=UNEXPECTED
    measured=$(grep -o 'offset ([-+0-9.]*, [-+0-9.]*) um' "$output" | head -n 1 | sed 's/^offset //')

    printf '%-20s %-9s %-9s %-10s %s\n' "$name" "$expect" "$actual" "$verdict" "${measured:--}"
    if [ "$verdict" != ok ]; then
        unexpected=$((unexpected + 1))
        [ "$reason" = "-" ] || echo "    expected the reason: $reason"
        sed 's/^/    /' "$output"
    fi
done <"$cases/cases"

echo "centroid tests: $count cases, $unexpected unexpected, $(( $(date +%s) - started )) s"
[ "$count" -gt 0 ] && [ "$unexpected" -eq 0 ]
