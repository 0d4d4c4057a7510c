#!/bin/sh
set -u

if [ $# -ne 4 ]; then
    echo "usage: run.sh CHECK GDS CELL PARAMETERS" >&2
    exit 2
fi
check=$1
gds=$2
cell=$3
parameters=$4
here=$(cd "$(dirname "$0")" && pwd)
lib=$(dirname "$here")

fail() {
    echo "$check $cell: $1"
    echo "$check $cell: fail"
    exit 1
}

case $check in
    layout|run|*[!a-z_]*|'') fail "there is no check named '$check'" ;;
esac
[ -r "$here/$check.tcl" ] || fail "there is no check named '$check'"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -r "$rcfile" ] || fail "no magic startup file at $rcfile"
command -v magic >/dev/null 2>&1 || fail "magic is not installed"

work=$(mktemp -d "${TMPDIR:-/tmp}/$check.XXXXXX") || fail "no scratch folder"
trap '[ -n "${CHECK_KEEP:-}" ] || rm -rf "$work"' EXIT
case $gds in /*) ;; *) gds=$(pwd)/$gds ;; esac
case $parameters in /*) ;; *) parameters=$(pwd)/$parameters ;; esac

cat >"$work/driver.tcl" <<'EOF'
if {[catch {
    lappend auto_path $env(CHECK_LIB)
    package require vietile
    source [file join $env(CHECK_LIB) check $env(CHECK_NAME).tcl]
    set code [vietile::check::$env(CHECK_NAME)::main $env(CHECK_GDS) $env(CHECK_CELL) \
        $env(CHECK_PARAMETERS) $env(CHECK_WORK)]
} message]} {
    puts "$env(CHECK_NAME) $env(CHECK_CELL): $message"
    set code 1
}
exit $code
EOF

# The verdict needs both magic's exit code and the check's last line, so a
# run that stops early can't pass.
CHECK_LIB=$lib CHECK_NAME=$check CHECK_GDS=$gds CHECK_CELL=$cell \
CHECK_PARAMETERS=$parameters CHECK_WORK=$work \
    timeout 600 magic -dnull -noconsole -rcfile "$rcfile" "$work/driver.tcl" \
    </dev/null >"$work/magic.log" 2>&1
code=$?

grep "^$check $cell[ :]" "$work/magic.log"
last=$(grep "^$check $cell[ :]" "$work/magic.log" | tail -n 1)
if [ $code -eq 0 ] && [ "$last" = "$check $cell: pass" ]; then
    exit 0
fi
if [ "$last" != "$check $cell: fail" ]; then
    echo "$check $cell: magic ended with code $code without a verdict, its last lines:"
    tail -n 15 "$work/magic.log" | sed 's/^/    /'
    echo "$check $cell: fail"
fi
exit 1
