{% import "channel.j2" as channel %}
* held: the detector current steps to a held level (the row's iheld) with a 300 ps edge at 2 ns and stays there to
* 20 ns; gumwood.held prints Q2's collector swing over the last 8 ns and the edges of OUT after its first rise
{{ channel.fixture(input="Iin in 0 pwl(0 0 1.85n 0 2.15n {iheld} 20n {iheld})") }}

.control
save v(out) v(xdut.xcd.g)
tran 10p 20n 0 2p
set wr_singlescale
set wr_vecnames
wrdata held.txt v(out) v(xdut.xcd.g)
.endc
