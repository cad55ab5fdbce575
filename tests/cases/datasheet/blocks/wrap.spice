.subckt wrap a b
Xcore a b core
Xamp a b amp
.ends wrap
