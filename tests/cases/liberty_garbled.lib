/* a Liberty file whose cell group is never closed */
library ("keeperslice__tt_025C_1v80") {
    cell ("inv_1") {
        area : 5.6304;
}
