demo deck for the results table test
.include top.spice
.end
