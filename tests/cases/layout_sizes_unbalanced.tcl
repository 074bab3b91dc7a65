# wurx_comparator, cut short after its third device
set cell wurx_comparator
set sizes {
    XBIAS1 {pfet_01v8_lvt 2 6}
    XBIAS2 {pfet_01v8_lvt 2 6}
    XBIAS3 {pfet_01v8_lvt 2
