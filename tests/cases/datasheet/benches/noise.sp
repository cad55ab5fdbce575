noise test deck
.include $ROOT/blocks/wrap.spice
Xwrap a b wrap
.end
