#!/usr/bin/env bash
# Installs the Debian packages the project uses that a fresh machine of this kind may lack
# (the EDA tools, the kit and ORFS come with the machine: flow/kitcheck.sh checks them).
# Each need is "probe:package": a command on PATH, or tcl:<package> for a Tcl package that
# tclsh must find. Nothing is done when every probe succeeds; otherwise `apt-get update` once,
# then `apt-get install -y` of the missing packages.
#   .ci/install.sh            install what is missing
#   .ci/install.sh --dry-run  print the packages that would be installed, one line, and exit 0
set -euo pipefail
NEEDS=(
    bc:bc                      # shell arithmetic in tests and recipes
    convert:imagemagick        # study plot (study/plot.tcl), layout pictures
    /usr/bin/time:time         # per-step CPU times (flow/orfs/gcd.mk)
    gzip:gzip                  # the committed Liberty and caches are gzipped
    sha256sum:coreutils        # characterisation cache keys
    tclsh:tcl                  # every flow script
    tcl:csv:tcllib             # tcllib packages (csv, json, struct) used by the flow scripts
    tcl:json:tcllib
    make:make
    git:git                    # tests/shared.sh, report comparisons
)
missing=()
for n in "${NEEDS[@]}"; do
    case $n in
        tcl:*) IFS=: read -r _ pkg deb <<<"$n"
               echo "package require $pkg" | tclsh >/dev/null 2>&1 || missing+=("$deb") ;;
        *)     probe=${n%:*} deb=${n##*:}
               command -v "$probe" >/dev/null 2>&1 || missing+=("$deb") ;;
    esac
done
mapfile -t missing < <(printf '%s\n' "${missing[@]}" | sort -u | sed '/^$/d')
if [ "${1:-}" = --dry-run ]; then echo "would install: ${missing[*]:-nothing}"; exit 0; fi
[ ${#missing[@]} = 0 ] && { echo "ci: every package present"; exit 0; }
echo "ci: installing ${missing[*]}"
SUDO=""; [ "$(id -u)" = 0 ] || SUDO=sudo
$SUDO apt-get update
DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y --no-install-recommends "${missing[@]}"
