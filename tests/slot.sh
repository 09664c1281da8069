# A working copy of the project for planted bugs (sourced by tests/faults.sh and tests/mutants.sh; nothing to run).
# A slot is one folder, SLOT/src, holding the project's files (git ls-files, mtimes kept) and a cargo target of its
# own, seeded once from this tree's target/release. Patches are applied to it one after another: before each, the
# previous one is taken back with `git apply -R` (which writes the files it touches, so their mtimes are new and
# cargo and make rebuild what depends on them, and nothing else). A fresh copy a patch cost a whole rebuild of the
# workspace (cargo keys a crate's build by its path); a slot costs one crate's.
# Each slot is used by one job at a time; two jobs never share a slot or its target.

# slot_init SLOT ROOT TARGET: copy ROOT's files into SLOT/src, seed SLOT/src/target/release from TARGET
slot_init() {
  local slot=$1 root=$2 tgt=$3
  rm -rf "$slot" && mkdir -p "$slot/src" || return 1
  (cd "$root" && git ls-files -z -co --exclude-standard \
    | while IFS= read -r -d '' f; do [ -e "$f" ] && printf '%s\0' "$f"; done \
    | tar --null -T - -cf - | tar -xf - -C "$slot/src") || return 1
  mkdir -p "$slot/src/target" && cp -a "$tgt" "$slot/src/target/" || return 1
  # cargo records the crates' sources under a cargo home inside the target folder (.ci/run keeps it in
  # target/cargo-home) by a path relative to the target folder: the slot's target sees the same cargo home, or every
  # crate would be stale and built again
  if [ -d "$root/target/cargo-home" ]; then ln -s "$root/target/cargo-home" "$slot/src/target/cargo-home" || return 1; fi
  : > "$slot/applied"
}

# slot_apply SLOT PATCH: take the slot's previous patch back, then apply PATCH (`git apply --check` first: no
# fuzz, a patch that no longer applies exactly fails). Git must find no repository above the copy (inside one, git
# apply skips paths outside the current folder): GIT_CEILING_DIRECTORIES. Prints what git says; returns 1 on a miss.
slot_apply() {
  local slot=$1 patch=$2 prev
  prev=$(cat "$slot/applied" 2> /dev/null) || { echo "slot $slot has no record of its patch: slot_init it first"; return 1; }
  (
    cd "$slot/src" || exit 1
    export GIT_CEILING_DIRECTORIES=$slot
    if [ -n "$prev" ]; then
      git apply -R --check "$prev" && git apply -R "$prev" || { echo "slot $slot: $prev does not come off cleanly"; exit 1; }
    fi
    : > "$slot/applied"
    git apply --check "$patch" && git apply "$patch" || exit 1
    echo "$patch" > "$slot/applied"
  )
}
