#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# the current logic bench on the logic of another commit, case by case beside the current logic
revision="${1:?usage: tools/logic_against.sh REVISION}"
git rev-parse --verify --quiet "$revision^{commit}" >/dev/null || { echo "logic against: no commit $revision" >&2; exit 1; }

copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy"
rm -rf "$copy/rtl"
git archive "$revision" rtl | tar -xf - -C "$copy"

tools/logic_run.sh "$copy/now" > "$copy/now.log"
(cd "$copy" && tools/logic_run.sh "$copy/then") > "$copy/then.log"

printf '%-64s %-12s %s\n' "case" "now" "$revision"
grep -E '^case [a-z]+: .*: (pass|miss|listed miss)$' "$copy/now.log" | while read -r line; do
    name=${line#case }
    name=${name%: *}
    then=$(grep -F "case $name: " "$copy/then.log" | grep -Eo '(pass|listed miss|miss)$' || echo "absent")
    printf '%-64s %-12s %s\n' "$name" "${line##*: }" "$then"
done
echo "$(grep -c '^FAIL' "$copy/now.log" || true) failed checks now, $(grep -c '^FAIL' "$copy/then.log" || true) at $revision"
