# worst slack of each corner on the extracted parasitics, for flow/flow.py
set report [open $::env(REPORTS_DIR)/reecap_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  set hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
  puts $report "$corner setup $setup hold $hold"
}
close $report
