{% import "channel.j2" as channel %}
* vbc_transfer: forward VBC of every npn13G2 of both conveyors over the DC transfer from 0 to 1.25 mA; for
* gumwood.vbc
{{ channel.fixture() }}

.control
save {{ channel.vbc_saved() }}
dc Iin 0 1.25m 25u
{{ channel.vbc_write() }}
.endc
