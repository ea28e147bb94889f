#!/bin/sh
if [ "$1" = -version ]; then echo 3.1.0; else echo "1250 microseconds per iteration"; fi
