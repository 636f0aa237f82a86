#!/usr/bin/env bash
# sign off every configuration in signoff/, print the open items, fail on a failed verdict
set -uo pipefail
mkdir -p build

# the configurations run side by side, the small ones on two cores, so that the drawn block's checks
# finish inside the channel's run
configs=()
pids=()
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  # the channel takes every core (signoff's default); nproc would follow OMP_NUM_THREADS
  cores=(-j 2)
  [ "$config" = signoff/cfd.toml ] && cores=()
  log="build/signoff-$(basename "$config" .toml).log"
  signoff run "$config" "${cores[@]}" > "$log" 2>&1 &
  configs+=("$config")
  pids+=($!)
done

status=0
for i in "${!configs[@]}"; do
  config=${configs[$i]}
  wait "${pids[$i]}"
  code=$?
  log="build/signoff-$(basename "$config" .toml).log"
  cat "$log"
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
