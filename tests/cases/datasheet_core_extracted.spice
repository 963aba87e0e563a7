* core, extracted by Magic
.subckt core INP INN
.ends core
