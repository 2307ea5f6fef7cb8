* finger study case: the stand-in vco holds no spiral
