# Stale generator cells short the redrawn OTA

After the top sources were resized, `signoff run signoff/hesmar_ota.toml --only drc,lvs` on the redrawn OTA reported the ports inp, inn and VDD shorted, while the same script had passed before.

Cause: both layout scripts ran Magic in one folder, `build/layout`, which kept the `.mag` files of the device generator's earlier calls, and a redrawn cell read a stale subcell of the same name with other geometry.

Fix: `make gds` draws each cell in an emptied folder of its own, `build/layout/CELL/`, and copies only the GDS up. The same script then passed DRC and LVS.
