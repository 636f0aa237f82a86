#!/usr/bin/env bash
# sign off every configuration in signoff/, print the open items, fail on a failed verdict
set -uo pipefail
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  log="build/signoff-$(basename "$config" .toml).log"
  mkdir -p build
  signoff run "$config" 2>&1 | tee "$log"
  code=${PIPESTATUS[0]}
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "$config: $verdict (exit $code)" >&2; status=1 ;;
  esac
  [ "$code" -eq 0 ] || status=1
done
echo "open items (signoff/pending):"
if [ -f signoff/pending ]; then sed 's/^/  /' signoff/pending; else echo "  none"; fi
exit $status
