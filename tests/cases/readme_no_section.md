# moorlc

## Getting started

```
make
```
