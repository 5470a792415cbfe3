.param cvalue = 10f
