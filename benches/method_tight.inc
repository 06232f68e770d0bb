* Tight integration for the whole-macro decks
.option method=gear reltol=1e-3 klu
.param tmax=0.2n

.control
echo "method: tight (gear, reltol 1e-3, TMAX 0.2 ns)"
.endc
