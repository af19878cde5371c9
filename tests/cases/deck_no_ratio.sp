* a deck with no ratio parameter
.param gm = 27u
.end
