/* kit_attributes.lib : cell attributes for the kit reader tests */
library (nokit_attributes) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (nokit_marked) {
    area : 10;
    cell_footprint : "marked";
    cell_leakage_power : 1;
    dont_touch : true;
    dont_use : true ;
    pin (Q) {
      direction : output;
      /* a group inside the cell is not read for the attributes */
      dont_touch : false;
    }
  }
  cell (nokit_plain) {
    area : 10;
    pin (Q) {
      direction : output;
    }
  }
  cell (nokit_kept) {
    area : 10;
    cell_footprint : kept;
    dont_use : false;
  }
  cell (nokit_maybe) {
    area : 10;
    dont_use : maybe;
  }
  cell (nokit_footprint) {
    area : 10;
    cell_footprint : "two words";
  }
  cell (nokit_half_quoted) {
    area : 10;
    cell_footprint : "marked;
  }
  cell (nokit_twice) {
    area : 10;
    dont_touch : true;
    dont_touch : false;
  }
  cell (nokit_unended) {
    area : 10;
    dont_use : true
  }
  cell (nokit_open) {
    area : 10;
    dont_use : true;
