Isolated wells outside signoff's LVS
====================================

What failed
   LVS of the drawn core stopped before any comparison: "xswp/xwell uses isolbox, which is neither a defined subcircuit nor a device of the kit". Extraction stops as well, because Magic has no isolbox device, and a netlist of the project's own is compared with the schematic by the same reader.

Cause
   signoff knows no device kind for the kit's isolbox. The schematic needs it, because the switch's well and the cascode's well sit in isolated p-wells whose junctions load cb and pd.

Fix
   The wells are drawn as the kit's isolbox generator draws them (nBuLay, a 1.05 um n-well ring tied to vdd, the Recog.diode ring and the isolbox text), and the kit's DRC deck checks them. LVS and extraction read a view of the schematic with the four isolbox lines left out (build/layout/sampling_core_lvs.sp, made by layout/build.sh). The extracted netlist therefore lacks the well junctions that the schematic carries. The soa and thd figures are quoted from the schematic as well, with the isolbox sizes taken from the layout.
