#!/usr/bin/env bash
# each logic mutant applied to a copy must make the logic's unit tests fail
set -euo pipefail
cd "$(dirname "$0")/.."

patches=(tests/rtl/mutants/*.patch)
if [ ! -e "${patches[0]}" ]; then
    echo "mutants: no patches in tests/rtl/mutants" >&2
    exit 1
fi

status=0
for patch in "${patches[@]}"; do
    if ! head -1 "$patch" | grep -q '^deliberate test bug'; then
        echo "mutants: $patch does not open with 'deliberate test bug'" >&2
        status=1
        continue
    fi

    copy=$(mktemp -d)
    git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
    if ! (cd "$copy" && patch -p1 --quiet < "$OLDPWD/$patch"); then
        echo "mutants: $patch does not apply" >&2
        status=1
    elif (cd "$copy" && tests/rtl/run.sh build/rtl) > "$copy/mutant.log" 2>&1; then
        echo "mutants: MISSED $patch" >&2
        status=1
    elif grep -q '^FAIL ' "$copy/mutant.log"; then
        echo "mutants: caught $patch ($(grep -c '^FAIL ' "$copy/mutant.log") failed checks)"
    else
        # a compile error or crash is no catch
        echo "mutants: $patch failed without a failed check" >&2
        tail -5 "$copy/mutant.log" >&2
        status=1
    fi
    rm -rf "$copy"
done
exit $status
