#!/usr/bin/env bash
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

    # header lines before the first file of the diff
    command=$(sed -n '/^--- /q; s/^command: //p' "$patch" | head -1)
    case=$(sed -n '/^--- /q; s/^case: //p' "$patch" | head -1)
    if [ -z "$command" ] || [ -z "$case" ]; then
        echo "planted: $patch names no command or no case" >&2
        status=1
        continue
    fi

    copy=$(mktemp -d)
    git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
    log=$copy/planted.log
    if ! (cd "$copy" && patch -p1 --quiet < "$OLDPWD/$patch"); then
        echo "planted: $patch does not apply" >&2
        status=1
        rm -rf "$copy"
        continue
    fi

    # the case may come with the patch or already be in a test file
    if ! (cd "$copy" && awk -v line="test $case " 'index($0, line) == 1 {found = 1} END {exit !found}' tests/*.test); then
        echo "planted: $patch names the case $case, which no test file holds" >&2
        status=1
        rm -rf "$copy"
        continue
    fi

    exit_status=0
    (cd "$copy" && eval "$command") > "$log" 2>&1 || exit_status=$?

    # a crash, a missing tclsh or another case failing is no catch
    if [ "$exit_status" -eq 0 ]; then
        echo "planted: MISSED $patch ($command passed)" >&2
        status=1
    elif awk -v head="==== $case " 'index($0, head) == 1 && / FAILED$/ {found = 1} END {exit !found}' "$log"; then
        echo "planted: caught $patch (case $case failed, exit status $exit_status)"
    else
        echo "planted: $patch exited with $exit_status, but the log has no failure of case $case" >&2
        tail -5 "$log" >&2
        status=1
    fi
    rm -rf "$copy"
done
exit $status
