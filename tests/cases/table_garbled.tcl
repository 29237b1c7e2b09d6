# table_garbled: an unclosed brace
dict create \
    name table_garbled \
    kind static \
    ports {A Y VGND VPWR \
    sites 3
