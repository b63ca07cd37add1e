#!/bin/sh
# Stands in for the Python of the pSD step (psd.py RULES SOURCE TARGET CELL WIDTH): it writes the first
# half of Magic's GDS to the target and is then killed, as a pSD step cut off while writing would be.
size=$(wc -c < "$3")
head -c $((size / 2)) "$3" > "$4"
kill -KILL $$
