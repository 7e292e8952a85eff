#!/usr/bin/env bash
# make signoff's run of one configuration, from the project's root:
# scripts/signoff_run.sh LOGS CONFIG CORES writes LOGS/NAME.log, which ends in the
# run's wall and CPU minutes, and LOGS/NAME.status
set -o pipefail
logs=$1
config=$2
cores=$3
name=$(basename "$config" .toml)
root=$(pwd)
log=$logs/$name.log

# A fault check copies the project with its build and plants the fault in the copy,
# so a configuration with faults runs in a copy of its own, which no other run writes
# to. The copy stays outside the project, where no later run or build step reads it,
# and gets ../shared beside it, because the lock check reads ../shared/lock.
if grep -q '^\[\[fault\]\]' "$config"; then
  parent=$(mktemp -d "${TMPDIR:-/var/tmp}/kimtia-$name.XXXXXX") || exit 1
  trap 'rm -rf "$parent"' EXIT
  trap 'exit 1' HUP INT TERM
  copy=$parent/$(basename "$root")
  mkdir "$copy"
  if ! tar -C "$root" --exclude=./.git --exclude=./build/venv --exclude=./build/signoff \
      --exclude=./build/signoff-logs --exclude=__pycache__ -cf - . | tar -C "$copy" -xf -; then
    echo "signoff_run: $config could not be copied to $copy" > "$log"
    exit 1
  fi
  if [ -d "$root/../shared" ]; then
    ln -s "$(cd "$root/../shared" && pwd -P)" "$parent/shared"
  fi
  cd "$copy" || exit 1
fi

/usr/bin/time -o "$logs/$name.time" -f '%e %U %S' signoff run "$config" -j "$cores" > "$log" 2>&1
status=$?

# the run folder comes back to the project for the result tables and plots
if [ "$(pwd)" != "$root" ]; then
  rm -rf "$root/build/signoff/$name"
  mkdir -p "$root/build/signoff"
  cp -a "build/signoff/$name" "$root/build/signoff/" || status=1
fi

# time writes a line of its own before the figures when the run fails
tail -n 1 "$logs/$name.time" | awk '{ printf "time: %.1f minutes wall, %.1f CPU minutes\n", $1 / 60, ($2 + $3) / 60 }' >> "$log"
echo "$status" > "$logs/$name.status"
