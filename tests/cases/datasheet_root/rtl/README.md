# rx_logic

## Registers

The bus is captured on the rising edge of clk100.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0 | status | read | [3:0] state code |
| 5 | override | read, write | [5:0] coarse |

A trim write with bit 14 low only selects the channel.

## Timing

| Path | Budget |
|---|---|
| d200 | half a period |
