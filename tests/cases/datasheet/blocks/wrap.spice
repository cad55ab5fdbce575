.subckt wrap a b
Xcore a b core
.ends wrap
