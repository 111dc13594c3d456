# sink_dc voided by a missing OTA node

The first sink_dc run with the folded-cascode OTA in bits 5 to 7 failed at tt with `vector xarray.xota7.right is not available`. The testbench prints the source-drain voltage of the sensing input device as v(xarray.xota7.tail) − v(xarray.xota7.right), and the new OTA named that node fold_r.

The folds of ota_sink_folded are now named left and right, so the probe reads the same device in both OTAs. For the same reason every OTA is placed in sink_array beside its branch instead of inside it, so that xotaK and the gate nodes keep their paths.
