#!/bin/sh
# Runs a post script of the project's own package from the tree signoff started it in, so that a
# patched copy runs its own code and never the installed one.
set -eu
root=$(pwd)
PYTHONPATH="$root" exec "$root/.venv/bin/python" -m "$@"
