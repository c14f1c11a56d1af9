Guard ring contacts
===================

A guard ring's strap is painted as a contact type (``psc`` on a substrate ring, ``nsc`` on an n-well ring), and
Magic writes the contact cuts when it writes the GDS. The ring check requires contacts along every side of the
strap, because a side without them no longer ties the substrate or the well there, while extraction still joins
the ring's net through the other sides.

Rule of the check
-----------------

Each side of the strap runs between the corners of the strap's hole. Along a side, the stretch from either end to
the nearest contact centre and the stretch between neighbouring contact centres must both stay under 600 nm. Only
contacts that lie inside both the Metal1 strap and the ring's diffusion count. The corner squares hold a contact
of their own, which no side needs.

Magic centres a side's contacts at a pitch of Cnt.a + Cnt.b = 340 nm. The first and last contact of a side stand
Cnt.b + Cnt.a / 2 = 260 nm to half a pitch more from the ends. A lost contact in the middle leaves 680 nm and a
lost end contact at least 260 nm + 340 nm = 600 nm, so the limit is 600 nm. It is computed from the kit's rule
values by ``geometry.contact_limit``.

Rings of many sizes
-------------------

``make ring-study`` (``studies/ring_contacts.py``) draws 200 rings of ``draw_ring`` around empty boxes of random
size and place (seed 3, 97 substrate and 103 n-well rings), checks each, and then checks each again with the
lowest contact of its left side removed and with a contact from the middle of that side removed. On a fresh clone
of commit ``c5a2a69`` it printed the following.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - rings passing the ring check
     - 200 of 200
   * - stretch from a side's end to its first contact
     - 260 nm to 430 nm
   * - gap between neighbouring contacts
     - 340 nm, on every side of every ring
   * - lost contacts caught
     - 400 of 400
   * - limit
     - 600 nm

The longest end, 430 nm, leaves 170 nm to the limit. ``tests/test_primitives.py`` repeats the case on five ring
sizes, one of which leaves a 430 nm end, so a change in Magic's placement at that size fails the tests.

What DRC sees
-------------

The fault ``tests/faults/ring_contacts_removed.patch`` keeps the Metal1 of every strap's right-hand bar and drops
its contacts. ``signoff run signoff/primitives.toml --only drc,lvs`` on a clone of commit ``520faa9`` with that
patch applied passed LVS on all four cells. DRC failed LU.d1 (at most 6 um of substrate tie diffusion beyond a contact) on ``gw_npn_1x1`` and
``gw_npn_1x8``, whose sides are 27 um and 33 um long, and passed ``gw_ring_sub`` and ``gw_ring_nwell``. The ring
check fails all four cells. By the rule's value, DRC can't see a single lost contact at all.
