* Release switch of {cell}: {action}
alter @vrelease[pulse] = [ {level} {level} 0 1p 1p 1 2 ]
