# Shared by the sign-off scripts (sourced, not run).
# require_kit NAME: stop with a one-line error naming the kit unless PDK is sky130A and the kit
#                   is installed under $PDK_ROOT.
# need_file NAME PATH WHAT: print the absolute path of an existing file, else stop naming it.
require_kit() {
    local pdk=${PDK:-sky130A}
    if [ "$pdk" != sky130A ]; then
        echo "$1: unknown kit '$pdk': Upduo supports sky130A (set PDK)" >&2; exit 2
    fi
    if [ -z "${PDK_ROOT:-}" ]; then
        echo "$1: kit '$pdk': PDK_ROOT is not set" >&2; exit 2
    fi
    if [ ! -d "$PDK_ROOT/$pdk/libs.tech" ]; then
        echo "$1: kit '$pdk' not found under PDK_ROOT=$PDK_ROOT" >&2; exit 2
    fi
}
need_file() {
    if [ ! -f "$2" ]; then
        echo "$1: no $3 file '$2'" >&2; exit 2
    fi
    realpath "$2"
}
