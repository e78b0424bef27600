A hand-made core of three arrays for tests/wiring.rs. arr_a carries in and x, arr_b carries x,
and arr_c carries neither budgeted net, so its extraction is never read and none is given.

| net | core | arr_a | arr_b | route |
|---|---|---|---|---|
| in | 4.0 | 2.5 | | 1.5 |
| x | 9.0 | 3.0 | 1.5 | 4.5 |

wiring.toml gives in 5 fF and x 8 fF, so x is over and pending lists it. garbled/ holds budget
and pending files that must be refused.
