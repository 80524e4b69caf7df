* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs
* deck of the unit-table tests
