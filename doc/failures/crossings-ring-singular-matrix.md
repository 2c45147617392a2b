# Ring bench stopped on a singular matrix it had recovered from

At ss with passives x0.8, the ring bench stopped on band 12 at the top of its control range. The operating point of that point met a singular matrix at vctrl, dynamic gmin stepping then completed, and the transient ran to its end and wrote its 340 rows. drisa/spice.py treated any log that held the words "singular matrix" as a failed run, so the bench stopped on a run that had finished. A scratch copy of the runner without the pattern let the crossing run.

The deck runner now reads a singular matrix as fatal only when no analysis wrote its rows after the warning. It runs ngspice with line-buffered output so that the warnings and the rows stand in the log in the order they happened. Every other fatal pattern stays, and a transient that stops early still fails on its own message (aborted, timestep too small). A log with no written rows at all, such as an empty or garbled one, now fails too, where an empty log with exit code 0 used to pass.

With the runner mended, `signoff sim` of the ring bench at this crossing gave 2.337 and 7.921 GHz with 44.33% overlap, and the div2 and counter benches at the same crossing divided and counted cleanly up to 14 and 11 GHz. These runs were on the schematic and the uncommitted working tree.
