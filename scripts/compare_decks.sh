#!/usr/bin/env bash
# Builds the tt Liberty with the ubage of OLD_COMMIT and with the working tree, and compares the two
set -euo pipefail
usage="usage: compare_decks.sh OLD_COMMIT [JOBS] [CELLS]"
old=${1:?$usage}
jobs=${2:-2}
cells=${3:-}
command="scripts/compare_decks.sh $*"

root=$(git rev-parse --show-toplevel)
cd "$root"
old_commit=$(git rev-parse --verify --quiet "$old^{commit}") || { echo "compare_decks: $old is not a commit" >&2; exit 2; }
old_short=$(git rev-parse --short "$old_commit")
new_short=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain --untracked-files=no -- . ':!reports')" ]; then
  new_short="$new_short with uncommitted changes"
fi

work=$root/build/compare
source=$work/src
only=()
[ -z "$cells" ] || only=(--cells "$cells")

# the old tree goes on every exit, and a failure to remove it fails the run
remove_source() {
  if [ -e "$source" ]; then
    git worktree remove --force "$source" 2>/dev/null || rm -rf "$source"
  fi
  git worktree prune
  [ ! -e "$source" ]
}
finish() {
  local status=$?
  if ! remove_source; then
    echo "compare_decks: could not remove $source" >&2
    status=1
  fi
  exit "$status"
}
trap finish EXIT
remove_source

# old: that commit's ubage.toml, with its decks compiled into its own binary
git worktree add --detach "$source" "$old_commit"
CARGO_TARGET_DIR=$work/target cargo build --release --locked --manifest-path "$source/Cargo.toml"
# an old ubage that knows --views may list aged views, whose netlists this folder does not hold
old_views=()
old_help=$("$work/target/release/ubage" build --help)
[[ $old_help == *--views* ]] && old_views=(--views tt)
(
  cd "$source"
  "$work/target/release/ubage" build --config ubage.toml --out "$work/old" --jobs "$jobs" --quiet \
    --summary "$work/old.json" "${only[@]}" "${old_views[@]}"
)

# new: the working tree, built where make build puts it, so its cache serves both
cargo build --release --locked
target/release/ubage build --out build --jobs "$jobs" --quiet --summary "$work/new.json" --views tt "${only[@]}"

target/release/ubage compare \
  --old build/compare/old/lib/tt/ubage_asap7_R_tt.lib \
  --new build/lib/tt/ubage_asap7_R_tt.lib \
  --out reports/deck_comparison.md --summary reports/deck_comparison.json \
  --old-commit "$old_short" --new-commit "$new_short" --command "$command"
