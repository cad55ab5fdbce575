int_ac test deck
Xcore a b core
.end
