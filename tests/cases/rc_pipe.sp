rc charge for the pipe session
vin a 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set noaskquit
.endc
.end
