err_noise test deck
Xamp a b amp
.end
