{% import "channel.j2" as channel %}
* vbc_rest: forward VBC of every npn13G2 of both conveyors at zero input; for gumwood.vbc
{{ channel.fixture() }}

.control
save {{ channel.vbc_saved() }}
dc Iin 0 0 1
{{ channel.vbc_write() }}
.endc
