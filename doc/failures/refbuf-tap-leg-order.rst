Tap select legs disturbing the shared node
==========================================

With the tap's devices next to the shared output of the tri-state legs and the select devices at the
rails, the positions at tt fell 0.09 to 0.26·d0 short of DIT·5·d0/8, unevenly by code, and code 0
after code 7 came 0.040·d0 away from code 0 after code 0.

Cause
-----

In an idle leg the inner node between the tap device and its select device floats. When the edge
passes an earlier tap, that tap's device joins its floating inner node to the shared node, which then
moves by charge sharing before the selected tap arrives, by an amount that depends on how many taps
came first and on the inner nodes' history.

Fix
---

The select devices sit next to the shared output and the tap devices at the rails, so an idle leg's
inner node never reaches the shared node. The history effect fell to 0.0004·d0 at tt.

Run: dither bench, development runs at tt (schematic).
