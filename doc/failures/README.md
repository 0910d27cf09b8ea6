# Design failure notes

One note a failure met while designing, with its cause and its fix or the reason it stands. Most figures in these notes come from ngspice on the schematic, the transistor netlists of `analog/` as they were at the time, through the bench or scratch deck that the note names. The notes on the logic give the logic bench's figures, and the notes on the model give the phase-domain model's, each saying so. The notes on the drawn line stage and bias give figures of their capacitance-only extraction where they say so. A figure that a note gives for the fixed design holds for the block as it was then; the current figures are in the README's results table.
