# moorlc

## Use as a library

The generators can be called from Python.

```
make build/netlist/mirror_n3.spice
```

## Tools
