#!/usr/bin/env bash
# Runs one long record and appends its outcome, failures included, to doc/records/NAME.md.
set -u
name=$1
shift
record="doc/records/$name.md"
log=$(mktemp)
start=$(date -u +%Y-%m-%dT%H:%MZ)
commit="$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells benches signoff layout scripts || echo ' with local changes')"
"$@" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

# RECORD
{
    [ -s "$record" ] || printf '# %s\n\nWritten by scripts/record.sh, one entry a run, newest last.\n' "$name"
    printf '\n## %s, commit %s\n\n' "$start" "$commit"
    printf 'Command: `%s`, exit status %s.\n\n```\n' "$*" "$status"
    grep -E '^(row |[a-z_]+ [a-z_0-9]+( mismatch)?:|[a-z_]+ sample [0-9]+:)|missed|met|not measured|failed' "$log" | sed -e 's/\x1b\[[0-9;]*m//g'
    printf '```\n'
} >> "$record"
rm -f "$log"
exit "$status"
