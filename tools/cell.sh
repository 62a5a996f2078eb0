# The per-cell tools source this for their one argument and the project root.
if [ $# -ne 1 ]; then
    echo "usage: $0 CELL" >&2
    exit 2
fi

cell=$1
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
