Isolated wells larger than the trial placement
==============================================

What failed
   The isolboxes sized from a first trial placement of the generator cells (12 um x 9 um for the switch's well, 8 um x 11.5 um for the cascode's) failed the kit's DRC deck once drawn: nmosi.b (nBuLay must enclose the isolated p-well's active by 1.24 um) and nmosi.c (n-well 0.39 um from it).

Cause
   The trial placement kept 0.31 um between the devices and the well's edge, the n-diffusion rule, and did not count the well tap or the nBuLay margin.

Fix
   Each well keeps 0.75 um inside its edge around the devices and the tap, as drawn. The switch's well holds two dummies, xs, xin, xk and its tap in 12.49 um x 6.80 um (isolbox 14.59 um x 8.90 um), and the cascode's holds two dummies, xc and its tap in 8.25 um x 9.80 um (isolbox 10.35 um x 11.90 um). The schematic takes these sizes.
