#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

status=0

# unit: any failed check of the logic's unit tests; bench: the logic bench case named in the patch
mutant() {
    local kind=$1 patch=$2 copy log case_name=""
    if ! head -1 "$patch" | grep -q '^deliberate test bug'; then
        echo "mutants: $patch does not open with 'deliberate test bug'" >&2
        status=1
        return
    fi
    if [ "$kind" = bench ]; then
        case_name=$(sed -n '/^--- /q; s/^case: //p' "$patch" | head -1)
        if [ -z "$case_name" ]; then
            echo "mutants: $patch names no case" >&2
            status=1
            return
        fi
    fi

    copy=$(mktemp -d)
    log=$copy/mutant.log
    git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
    if ! (cd "$copy" && patch -p1 --quiet < "$OLDPWD/$patch"); then
        echo "mutants: $patch does not apply" >&2
        status=1
    elif [ "$kind" = unit ]; then
        if (cd "$copy" && tests/rtl/run.sh build/rtl) > "$log" 2>&1; then
            echo "mutants: MISSED $patch" >&2
            status=1
        elif grep -q '^FAIL ' "$log"; then
            echo "mutants: caught $patch ($(grep -c '^FAIL ' "$log") failed checks)"
        else
            # a compile error or crash is no catch
            echo "mutants: $patch failed without a failed check" >&2
            tail -5 "$log" >&2
            status=1
        fi
    elif ! (cd "$copy" && LOGIC_TABLES=tt tools/logic_run.sh "$copy/build/bench") > "$log" 2>&1; then
        echo "mutants: $patch did not finish the logic bench" >&2
        tail -5 "$log" >&2
        status=1
    elif grep -qxF -e "case tt: $case_name: miss" -e "case tt: $case_name: listed miss" "$log"; then
        # a case listed for another table's miss still passes on tt without the mutant
        echo "mutants: caught $patch ($case_name)"
    else
        echo "mutants: MISSED $patch ($case_name passed)" >&2
        status=1
    fi
    rm -rf "$copy"
}

for kind in unit bench; do
    folder=tests/rtl/mutants
    [ "$kind" = bench ] && folder=tests/rtl/bench_mutants
    patches=("$folder"/*.patch)
    if [ ! -e "${patches[0]}" ]; then
        echo "mutants: no patches in $folder" >&2
        exit 1
    fi
    for patch in "${patches[@]}"; do
        mutant "$kind" "$patch"
    done
done
exit $status
