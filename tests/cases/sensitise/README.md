These netlists were written for the sensitisation tests in the form of Yosys write_json output, except that unknown.json is blocked.json with the inverter renamed to a cell the kit lacks (sky130_fd_sc_hd__inv_9z) and garbled.json is the first 700 bytes of product.json.

| File | Circuit |
| --- | --- |
| reconverge.json | The launch register's Q feeds nand2 u2 directly and through or2 u1, whose other input is the port p. |
| xnor.json | One xnor2 between two registers, with its other input on the port b. |
| product.json | A product bit (nand2 of two input registers) added by xnor2 into an accumulator register with an active-low reset. |
| blocked.json | The launch register's Q feeds nand2 u2 directly and through inv_1 u1. |
| majority.json | Two maj3 in series. The first has its B input on the reset port, which is held at 1. |
| clock_logic.json | The clock port also feeds a nand2. |
| loop.json | A nand2 and an inverter in a combinational loop. |
