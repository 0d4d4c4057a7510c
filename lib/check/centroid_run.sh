#!/bin/sh
set -u

if [ $# -ne 3 ]; then
    echo "usage: centroid_run.sh GDS CELL PARAMETERS" >&2
    exit 2
fi
gds=$1
cell=$2
parameters=$3
lib=$(cd "$(dirname "$0")/.." && pwd)

fail() {
    echo "centroid $cell: $1"
    echo "centroid $cell: fail"
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -r "$rcfile" ] || fail "no magic startup file at $rcfile"
command -v magic >/dev/null 2>&1 || fail "magic is not installed"

work=$(mktemp -d "${TMPDIR:-/tmp}/centroid.XXXXXX") || fail "no scratch folder"
trap '[ -n "${CENTROID_KEEP:-}" ] || rm -rf "$work"' EXIT
case $gds in /*) ;; *) gds=$(pwd)/$gds ;; esac
case $parameters in /*) ;; *) parameters=$(pwd)/$parameters ;; esac

cat >"$work/driver.tcl" <<'EOF'
if {[catch {
    lappend auto_path $env(CENTROID_LIB)
    package require vietile
    source [file join $env(CENTROID_LIB) check centroid.tcl]
    set code [vietile::check::centroid::main $env(CENTROID_GDS) $env(CENTROID_CELL) \
        $env(CENTROID_PARAMETERS) $env(CENTROID_WORK)]
} message]} {
    puts "centroid $env(CENTROID_CELL): $message"
    set code 1
}
exit $code
EOF

# The verdict needs both magic's exit code and the check's last line, so a
# run that stops early can't pass.
CENTROID_LIB=$lib CENTROID_GDS=$gds CENTROID_CELL=$cell \
CENTROID_PARAMETERS=$parameters CENTROID_WORK=$work \
    timeout 600 magic -dnull -noconsole -rcfile "$rcfile" "$work/driver.tcl" \
    </dev/null >"$work/magic.log" 2>&1
code=$?

grep "^centroid $cell" "$work/magic.log"
last=$(grep "^centroid $cell" "$work/magic.log" | tail -n 1)
if [ $code -eq 0 ] && [ "$last" = "centroid $cell: pass" ]; then
    exit 0
fi
if [ "$last" != "centroid $cell: fail" ]; then
    echo "centroid $cell: magic ended with code $code without a verdict, its last lines:"
    tail -n 15 "$work/magic.log" | sed 's/^/    /'
    echo "centroid $cell: fail"
fi
exit 1
