# Design failure notes

One note a failure met while designing, with its cause and its fix or the reason it stands. Every figure in these notes comes from ngspice on the schematic, the transistor netlists of `analog/` as they were at the time, through the bench or scratch deck that the note names; none comes from a model or an extracted layout, which do not exist yet. A figure that a note gives for the fixed design holds for the block as it was then; the current figures are in the README's results table.
