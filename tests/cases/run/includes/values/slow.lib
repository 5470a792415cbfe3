.param cvalue = 20f
