#!/usr/bin/env bash
# Set-up of a goplas checkout: Debian packages (as root, for CI) or the Python virtual environment
set -euo pipefail
cd "$(dirname "$0")/.."

# command on PATH, and the Debian package that brings it
DEBIAN_PACKAGES=(
  "make make"
  "patch patch"
  "pdftotext poppler-utils"
)

debian() {
  local missing=() pair command package
  for pair in "${DEBIAN_PACKAGES[@]}"; do
    read -r command package <<<"$pair"
    command -v "$command" >/dev/null || missing+=("$package")
  done
  # Debian splits venv's pip bootstrap into its own package
  python3 -c 'import ensurepip' 2>/dev/null || missing+=(python3-venv)
  if [ ${#missing[@]} -eq 0 ]; then
    echo "install.sh: Debian packages present"
    return
  fi
  echo "install.sh: installing ${missing[*]}"
  apt-get update -q
  apt-get install -y -q "${missing[@]}"
}

# The package list is pyproject.toml's, with its test extra.
python_environment() {
  local venv=$1
  command -v python3 >/dev/null || { echo "install.sh: python3 not found on PATH" >&2; exit 1; }
  python3 -m venv "$venv"
  "$venv/bin/pip" install -q --upgrade pip
  "$venv/bin/pip" install -q -e ".[test]"
}

case "${1:-}" in
  debian) debian ;;
  python) python_environment "${2:-.venv}" ;;
  *) echo "usage: scripts/install.sh debian | python [VENV]" >&2; exit 2 ;;
esac
