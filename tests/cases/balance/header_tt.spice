* tt corner for the balance tests, found through the kit's .spiceinit
.lib cornerMOSlv.lib mos_tt
.temp 27
