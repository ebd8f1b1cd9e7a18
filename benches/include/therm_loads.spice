* therm loads: 5 fF on each bit, an estimate of the encoder input and its wire (no figure in the plan).
xload0 therm0 0 cparasitic C=5f
xload1 therm1 0 cparasitic C=5f
xload2 therm2 0 cparasitic C=5f
xload3 therm3 0 cparasitic C=5f
xload4 therm4 0 cparasitic C=5f
xload5 therm5 0 cparasitic C=5f
xload6 therm6 0 cparasitic C=5f
xload7 therm7 0 cparasitic C=5f
xload8 therm8 0 cparasitic C=5f
xload9 therm9 0 cparasitic C=5f
xload10 therm10 0 cparasitic C=5f
xload11 therm11 0 cparasitic C=5f
xload12 therm12 0 cparasitic C=5f
xload13 therm13 0 cparasitic C=5f
xload14 therm14 0 cparasitic C=5f
xload15 therm15 0 cparasitic C=5f
