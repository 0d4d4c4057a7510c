# setup shared by the tests of the layout checks, sourced with $kind set
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/$kind
check=$root/lib/check/run.sh
started=$(date +%s)

if [ -z "${PDK_ROOT:-}" ]; then
    echo "$kind tests: PDK_ROOT is not set"
    exit 1
fi
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

work=$(mktemp -d "${TMPDIR:-/tmp}/${kind}_tests.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT
mkdir "$work/layouts"

magic_batch() {
    timeout 300 magic -dnull -noconsole -rcfile "$rcfile" "$1" </dev/null >"$2" 2>&1
}

# a text file, and the layout NAME cut in half
broken_layouts() {
    printf 'this is a text file and not a layout\n' >"$work/layouts/text.gds"
    if [ -s "$work/layouts/$1.gds" ]; then
        size=$(wc -c <"$work/layouts/$1.gds")
        head -c $((size / 2)) "$work/layouts/$1.gds" >"$work/layouts/truncated_$1.gds"
    fi
}
