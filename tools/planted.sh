#!/usr/bin/env bash
# applies each planted patch to a copy of the project and runs its command, which must fail
set -euo pipefail
cd "$(dirname "$0")/.."

patches=(tests/planted/*.patch)
if [ ! -e "${patches[0]}" ]; then
    echo "planted: no patches in tests/planted" >&2
    exit 1
fi

status=0
for patch in "${patches[@]}"; do
    if ! head -1 "$patch" | grep -q '^deliberate test bug'; then
        echo "planted: $patch does not open with 'deliberate test bug'" >&2
        status=1
        continue
    fi
    command=$(sed -n 's/^command: //p' "$patch" | head -1)
    if [ -z "$command" ]; then
        echo "planted: $patch names no command" >&2
        status=1
        continue
    fi

    copy=$(mktemp -d)
    git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
    if ! (cd "$copy" && patch -p1 --quiet < "$OLDPWD/$patch"); then
        echo "planted: $patch does not apply" >&2
        status=1
    elif (cd "$copy" && eval "$command") > "$copy/planted.log" 2>&1; then
        echo "planted: MISSED $patch ($command passed)" >&2
        status=1
    else
        echo "planted: caught $patch"
    fi
    rm -rf "$copy"
done
exit $status
