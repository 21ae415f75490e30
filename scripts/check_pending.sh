#!/usr/bin/env bash
set -euo pipefail

pending=${1:-signoff/pending}
[[ -f $pending ]] || exit 0

# sample names of the accuracy rows, for keys written with *
gate_rows=(heldout_sg13g2_inv_2 nets_ratio sta_nets_ratio paths_error_pct)

is_gate() {
    local key=$1 name check item row
    name=${key%%:*}
    check=${key#*:}
    item=
    if [[ $check == *:* ]]; then
        item=${check#*:}
        check=${check%%:*}
    fi

    # NAME may be a glob or a variant
    [[ zirc == $name || $name == zirc-* ]] || return 1

    case $check in
        arcs* | reference*) return 0 ;;
        spec)
            [[ -z $item ]] && return 0
            case $item in
                heldout* | nets* | sta_nets* | paths*) return 0 ;;
            esac
            for row in "${gate_rows[@]}"; do
                [[ $row == $item ]] && return 0
            done
            ;;
    esac
    return 1
}

status=0
number=0
while IFS= read -r line || [[ -n $line ]]; do
    number=$((number + 1))
    [[ $line =~ ^[[:space:]]*$ ]] && continue
    [[ $line =~ ^[[:space:]]*# ]] && continue

    # a row starts with its key in the first column
    if [[ $line =~ ^[[:space:]] ]]; then
        echo "$pending:$number: row has no key: $line" >&2
        status=1
        continue
    fi
    key=${line%%[[:space:]]*}
    if [[ $key != *:?* ]]; then
        echo "$pending:$number: key '$key' is not NAME:CHECK" >&2
        status=1
        continue
    fi

    if is_gate "$key"; then
        echo "$pending:$number: accuracy gate listed as pending: $key" >&2
        status=1
    fi
done <"$pending"

exit $status
