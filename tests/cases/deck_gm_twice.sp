* a deck that sets gm twice
.param gm = 27u
.param ratio = 1
.param gm = 30u
.end
