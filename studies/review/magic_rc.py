"""Magic's full resistance extraction of one GDS cell, as the switch table takes it."""


def script(gds, cell):
    return f"""drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {cell}.rc.spice
quit -noprompt
"""
