* Fast integration for the whole-macro decks
* Gear with TMAX 0.2 ns, as the tight settings, and xtrtol 7. Trap, and
* gear with TMAX 1 ns or 0.5 ns, each stopped the function bench with
* "timestep too small" on the kit buffer that carries rwl_en or on the
* decode replica at ss, sf or fs (doc/failures.md).
.option method=gear reltol=1e-3 klu
.param tmax=0.2n

* Restore TRTOL 7, which ngspice lowers to 1 in any deck with XSPICE
* devices, because that about doubles the time points.
.control
set xtrtol=7
echo "method: fast (gear, reltol 1e-3, TMAX 0.2 ns, xtrtol 7)"
.endc
