#!/usr/bin/env bash
# Record runs of a signoff sim sweep
# Prints one line a run: its folder name and the figures it printed, or why it has none.
set -u
sweep=$1
[ -d "$sweep/spec" ] || { echo "error: $sweep holds no runs" >&2; exit 1; }
found=0
for dir in "$sweep"/spec/*/*/; do
    [ -d "$dir" ] || continue
    found=1
    run="$(basename "$(dirname "$dir")") $(basename "$dir")"
    figures=$(cat "$dir"post.log "$dir"command.log 2>/dev/null | grep -E '^[a-z0-9_]+ = ' | tr '\n' ' ')
    if [ -n "$figures" ]; then
        echo "$run: $figures"
    else
        reason=$(cat "$dir"run.log "$dir"command.log 2>/dev/null | grep -m1 -iE 'error|too small')
        echo "$run: no result: ${reason:-the run was stopped before it ended}"
    fi
done
[ $found = 1 ] || { echo "error: $sweep holds no runs" >&2; exit 1; }
