.param cwire=0.30f
