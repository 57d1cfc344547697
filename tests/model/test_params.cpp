// The parameter file's fractional windows (review G7): pllsim model takes them only when the
// bench's own detector deck measured them; a missing line, or the plan's values under a `default`
// line, leaves win_frac_measured false (and the bench then gives no figures).
#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>

#include "params.hpp"

using namespace pllsim;

namespace {
Params read(const std::string& text) {
  std::istringstream in(text);
  return read_params(in, "case");
}
// tests/cases/params_plan.txt (the plan's loop) without its fractional windows and its closing 'end'
std::string plan_head() {
  std::string path = __FILE__;
  path = path.substr(0, path.rfind("model/test_params.cpp")) + "cases/params_plan.txt";
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::string out, line;
  while (std::getline(in, line))
    if (line.rfind("win_frac", 0) != 0 && line != "end") out += line + "\n";
  return out;
}
const std::string kHead = plan_head();
}  // namespace

TEST(ParamsFracWindows, BothMeasuredLinesAreTaken) {
  const auto p = read(kHead + "win_frac_narrow_s 531e-12\nwin_frac_wide_s 1.66e-9\nend\n");
  EXPECT_TRUE(p.win_frac_measured);
  EXPECT_DOUBLE_EQ(p.win_narrow[1], 531e-12);
  EXPECT_DOUBLE_EQ(p.win_wide[1], 1.66e-9);
}

TEST(ParamsFracWindows, AMissingLineIsNotMeasured) {
  EXPECT_FALSE(read(kHead + "win_frac_narrow_s 531e-12\nend\n").win_frac_measured);
  EXPECT_FALSE(read(kHead + "win_frac_wide_s 1.66e-9\nend\n").win_frac_measured);
  EXPECT_FALSE(read(kHead + "end\n").win_frac_measured);
}

TEST(ParamsFracWindows, ThePlansValuesUnderADefaultAreNotMeasured) {
  const auto p = read(kHead + "default win_frac not measured: the plan's\nwin_frac_narrow_s 500e-12\n"
                              "win_frac_wide_s 1.6e-9\nend\n");
  EXPECT_FALSE(p.win_frac_measured);
}

TEST(ParamsFracWindows, TruncatedOrGarbledFileFails) {
  EXPECT_THROW(read(kHead + "win_frac_narrow_s 531e-12\nwin_frac_wide_s 1.66e-9\n"), std::runtime_error);
  EXPECT_THROW(read(kHead + "win_frac_narrow_s 5x31e-12\nwin_frac_wide_s 1.66e-9\nend\n"), std::runtime_error);
}
