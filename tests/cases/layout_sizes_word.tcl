set cell wurx_comparator
set sizes {
    XINN1 {pfet_01v8_lvt 12 five}
}
