core  detector core
xcore vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xcw   pgood 0 cparasitic c=10f
.end
