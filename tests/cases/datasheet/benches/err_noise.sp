err_noise test deck
* the amp sits where the core would
Xamp a b amp  $ not a core
.end
