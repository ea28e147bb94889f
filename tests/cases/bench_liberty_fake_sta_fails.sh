#!/bin/sh
echo "Error: cannot read file x.lib." >&2
exit 1
