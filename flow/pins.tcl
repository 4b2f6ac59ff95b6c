# Pin placement: the SoC's side on the left, the analog blocks' on the right

proc ports_matching {patterns} {
    set names {}
    foreach bterm [[ord::get_db_block] getBTerms] {
        set name [$bterm getName]
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                lappend names $name
                break
            }
        }
    }
    return $names
}

set soc_side [ports_matching {rst_n psel penable pwrite paddr* pwdata* prdata* pready pslverr locked fail}]
set analog_side [ports_matching {clk_ref clk_fb clk_sd early fine* band* weight* div_n* pfd_en iref_en hdr_off hdr_hold div_rst_n cnt_rst_n}]

set_io_pin_constraint -region left:* -pin_names $soc_side
set_io_pin_constraint -region right:* -pin_names $analog_side
