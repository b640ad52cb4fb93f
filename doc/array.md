# Onarow 8T SRAM array

The array (onarow_array8t_RxC) holds R words of C bits, with R and C from 8 to 16, and runs from a 1.2 V rail. It is planned and not built yet, so no figure on this page comes from a run of the array. The figures quoted below come from schematic studies of the bitcell in `benches/review/`. Each word has its own write port and read port, so you can write one word while you read another. Your chip keeps the decoder and the clocking in its own logic and drives one-hot word enables into the array.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| WE | input | R | Write enable of each word, active high. A buffer drives WWL of the word. |
| RE | input | R | Read enable of each word, active high. A buffer drives RWL of the word. |
| PRE_N | input | 1 | Precharges every RBL to VDD while low. It must be high while any RE is high. |
| D | input | C | Write data. The write drivers put D on WBL and its complement on WBLB. |
| Q | output | C | Read data, the inverted RBL of each bit. |
| VDD | supply | 1 | 1.2 V, or 1.0 V for the stretch rows. |
| VSS | supply | 1 | Ground, and the only net that taps the substrate. |

## Operation

Every cell powers up in an unknown state, so you must write a word before you read it.

A read starts with PRE_N low and every RE low. The read phase begins when PRE_N rises and RE of one word is asserted. Each bit of that word whose stored value is 1 discharges its RBL, and Q follows through the column's read inverter. The read phase ends when RE falls and PRE_N goes low again.

A write asserts WE of one word for one pulse while D is stable. Every bit of the word is written together. The write drivers hold WBL and WBLB at all times, because a cell is written only while its WWL is high.

## Timing rules

You must keep the rules below. The limits will be measured on the extracted array and given in the Liberty files and the datasheet.

| Parameter | Rule | Measured |
|---|---|---|
| t_hold(D) | D must not change for at least t_hold(D) after WE falls. | At every corner on the extracted 16x16 array. |
| t_read_max | The time from PRE_N rising to the capture of Q must not exceed t_read_max. | At ff_125 on the extracted 16x16 array, with the selected cell at 0 and the 15 others of the column at 1. |

The D hold time is needed because, when D changes as WE falls, the write driver moves WBLB through a single inverter stage while WWL falls later through the wordline buffer. The cell that was just written can then take the new value of D. This is worst at ss_n40, where a schematic study with estimated loads (`benches/review/d_hold.sp`) needed 850 ps.

The read phase has a maximum because RBL has no keeper. When the selected cell stores 0, the leakage of the unselected cells that store 1 slowly discharges RBL, and Q will eventually read 1. A schematic study at ff_125 (`benches/review/rbl_droop.sp`, 25 fF on RBL) reached VDD/2 in 4.7 us, and in 10.4 us even with every cell of the column at 0. A slow clock (32 kHz, for example) holds a read phase of 15.6 us, far longer than that. Note that the read inverter trips above VDD/2, so Q can change before RBL reaches VDD/2.

WE and RE of one word must never be asserted in the same read phase. Depending on the skew between the wordlines, a word that is read while it is written can return neither the old nor the new word, so the behavioural Verilog returns X on Q in that case. Writing one word while reading another is allowed.
