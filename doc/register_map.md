# Register map of the control logic

## 1 Bus

The control logic is programmed through a simple bus that is synchronous to
ref_clk. A write takes place on the rising edge of ref_clk while bus_we is
high, and bus_rdata returns the register at bus_addr one reference cycle
after the address is presented. Every register is 16 bits wide, and bits not
listed read as zero.

A write that would place a value outside its legal range is refused. The
register keeps its previous value and the bad_value bit of STATUS is set.
Writes to read-only or unused addresses are refused in the same way.

## 2 Operation

After reset the bias is off and the sequencer waits. The channel is set by
writing N_int to CHANNEL_INT and the 16-bit fraction to CHANNEL_FRAC, and a
write of 1 to CONTROL starts the sequence. The first start enables the bias
and waits 64 reference cycles before the band search, the three Kv counts,
the pump trim and the acquisition. The preset, the PFD and the divider are
released 1026 reference cycles after the write.

The lock detector counts divider edges against the reference in windows of
64 cycles. The first window opens at the first divider edge seen after the
release, so that the divider's hold and the synchroniser read as no slip.
LOCKED in STATUS and the locked pin are set after four clean windows, 260
reference cycles after the release for a loop that slips no cycle. One slip
while locked clears them and sets lock_lost.

A channel change uses a stored code only where its band is the one that the
search would choose. The two valid centre counts that bracket the channel
are split as the search splits them (section 3), and past band 0 or band 31
that band and its one neighbour must be valid. Its Kv counts must be valid as
well. The trim and the preset tap are then worked out afresh for the channel
from the stored Kv counts, and the release follows 27 reference cycles after
the write. Otherwise the band search and the Kv counts run again, and every
count that they take is stored. A relock that does not reach lock within
1024 reference cycles invalidates the entry, sets fallback, and runs the
search.

The stored counts hold at the temperature and supply at which they were taken,
and the band is not changed while the loop is locked. A drift of either can
carry a locked channel out of its band's control window. The loop then loses
lock, the relock from the stale entry fails, and the search runs. A table
filled at tt, 25 C and 0.70 V loses lock on channel 30 when the conditions
move to -40 C and 0.735 V (loop model around the logic, with the ring and
ladder of the schematic). A fill after a change of temperature or supply
renews the table.

The table fill (CONTROL bit 1) measures all 32 bands at the search tap and at
taps 0, 4 and 8, and stores their centre counts and Kv counts. It takes about
70 us. A channel change asked for during the fill is held until the fill ends.
After the fill the loop relocks to the current channel from the table.

## 3 Registers

The registers are listed in the following table. Access is R (read), W (write)
or RW, and W1C marks bits that are cleared by writing a one.

| address | name | bits | access | reset | meaning |
| --- | --- | --- | --- | --- | --- |
| 0x00 | CONTROL | 0 | W | 0 | go: start, or change to the channel in CHANNEL_INT and CHANNEL_FRAC |
| 0x00 | CONTROL | 1 | W | 0 | fill: measure all 32 bands into the code table |
| 0x01 | CHANNEL_INT | 4:0 | RW | 25 | integer part N_int of the channel, 20 to 30 |
| 0x02 | CHANNEL_FRAC | 15:0 | RW | 0 | fraction F of the channel, N = N_int + F / 65536 |
| 0x03 | STATUS | 15:0 | R, W1C | 0 | status, see section 4 |
| 0x04 | STATE | 3:0 | R | 0 | sequencer state, see section 5 |
| 0x05 | CODE | 4:0 | R | 16 | band in use (a higher code runs slower) |
| 0x05 | CODE | 8:5 | R | 8 | pump trim in use |
| 0x05 | CODE | 12:9 | R | 4 | ladder tap in use |
| 0x06 | TRIM_TARGET | 15:0 | RW | 1725 | trim target with 8 fraction bits (6.74) |
| 0x07 | KV_MIN | 15:0 | RW | 23 | least Kv count difference from tap 0 to tap 8 per centre count, 8 fraction bits (0.090) |
| 0x08 | SEARCH_TAP | 3:0 | RW | 4 | ladder tap of the band search and of the centre count, 0 to 8 |
| 0x09 | TABLE_INDEX | 4:0 | RW | 0 | band whose table entry is read at 0x0A to 0x0D and 0x0F |
| 0x0A | TABLE_CODE | 15 | R | 0 | Kv counts valid |
| 0x0A | TABLE_CODE | 14 | R | 0 | centre count valid |
| 0x0B | TABLE_CENTRE | 11:0 | R | 0 | stored centre count, both edges of cnt8 over 64 cycles at the search tap |
| 0x0C | TABLE_LOW | 11:0 | R | 0 | stored Kv count at tap 0, both edges of cnt8 over 128 cycles |
| 0x0D | TABLE_HIGH | 11:0 | R | 0 | stored Kv count at tap 8 |
| 0x0E | LAST_COUNT | 11:0 | R | 0 | result of the latest frequency count |
| 0x0F | TABLE_MIDDLE | 11:0 | R | 0 | stored Kv count at tap 4 |

The band search and the lookup split between two bands whose centre counts
bracket the channel. The faster band (the lower code) is kept while the
channel's count lies within 3/8 of the spacing from its centre count, ties
included. The ring's gain is weaker below the middle tap than above it, so
the split keeps the lock points off the weak end of the window.

The preset tap is taken linearly between the Kv count at tap 4 and the one at
tap 0 or tap 8, whichever side holds the channel, with halves rounded up. The
pump trim follows the ring's gain at that tap. Each tap has a pair of weights
in sixteenths for the lower and upper halves of the Kv counts, fitted to the
ring's law, and their weighted sum is the span at the tap. The trim is the
value from 0 to 15 that brings (24 + trim) times the span nearest to
TRIM_TARGET / 256 times the centre count, ties to the lower trim. Zero is
refused in TRIM_TARGET and KV_MIN, and a tap above 8 in SEARCH_TAP. A go is
refused when CHANNEL_INT is 30 and CHANNEL_FRAC is not zero, since N would
exceed 30.0.

A write to SEARCH_TAP clears every centre count's valid bit, since each count
was taken at the old tap. The Kv counts stay valid.

The table has one read port, which the sequencer uses while it looks up a
channel. The table registers must therefore be read while BUSY is clear.

## 4 Status

Bits 0 to 3 of STATUS show the present condition. Bits 4 to 14 are set by an
event and hold until a one is written to them, and irq is high while any of
them is set. The bits are listed in the following table.

| bit | name | meaning |
| --- | --- | --- |
| 0 | locked | loop locked |
| 1 | busy | a sequence is running |
| 2 | filling | the table fill is running |
| 3 | failed | the sequence stopped on a failure and waits for a new command |
| 4 | lock_done | lock was reached |
| 5 | fill_done | the table fill ended |
| 6 | cal_sign | the Kv counts at taps 0, 4 and 8 did not rise |
| 7 | cal_small | the Kv count difference from tap 0 to tap 8 was below KV_MIN |
| 8 | unreachable | the chosen band cannot reach the channel within taps 0 to 8 |
| 9 | bad_value | a register write or a go was refused |
| 10 | modulus_error | at release the modulus registers did not hold the channel's word |
| 11 | divider_stall | the divider gave too few edges after the modulator release |
| 12 | fallback | a relock from the table failed and the search ran |
| 13 | lock_lost | a slip was seen while locked, and the loop relocks |
| 14 | lock_timeout | no lock within 1024 cycles after a fresh search |

A calibration failure, an unreachable band, a divider stall and a lock timeout
stop the sequence with failed set, the pump off and the locked pin low. A
calibration failure never writes the table entry.

## 5 Sequencer states

The STATE register reads the sequencer's state, as listed in the following
table.

| value | state | action |
| --- | --- | --- |
| 0 | idle | waits for a command |
| 1 | bias wait | bias enabled, 64 cycles |
| 2 | lookup | bracket of the stored centre counts, then the chosen entry, 2 cycles |
| 3 | search preset | vctrl preset to the search tap, 16 cycles |
| 4 | search | five SAR steps and the neighbour step, 78 cycles each |
| 5 | fill centre | centre count of one band during the fill |
| 6 | Kv count | counts at taps 0, 4 and 8, 150 cycles each |
| 7 | calibrate | checks, trim and lock tap, 7 cycles |
| 8 | final preset | tap preset, modulator release and divider hold, 16 cycles |
| 9 | acquire | pump enabled, lock detection |
| 10 | locked | lock held |
| 11 | failed | stopped on a failure |

## 6 Release

During the final preset the modulator takes the channel's word while held in
reset, and leaves reset at least four divider edges before the divider is
held. The PFD and the divider are held for the last four preset cycles. Preset,
PFD hold and divider hold are released together on one reference edge, and the
pump is enabled on the same edge.
