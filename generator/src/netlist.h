#pragma once
#include <map>
#include <string>
#include <vector>

#include "common.h"
#include "rules.h"
#include "template.h"

namespace sumplace {

enum class Row { N, P };

struct Device {
  std::string name;
  std::string model;
  Row row = Row::N;
  std::string drain, gate, source, bulk;
  Coord width = 0;
  Coord length = 0;
  int line = 0;
};

struct Schematic {
  std::string file;
  int line = 0;  // the .subckt line
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
};

// Kit device models that the generator draws. nfet_01v8 and pfet_01v8_hvt are
// the defaults; the other two are flavours that only some devices may take.
bool knownModel(const std::string& model, Row* row);
inline const std::string kLowVtModel = "sky130_fd_pr__nfet_01v8_lvt";
inline const std::string kStandardVtModel = "sky130_fd_pr__pfet_01v8";
// A model's name without the kit's sky130_fd_pr__ prefix, as the documents give it.
std::string flavourName(const std::string& model);

Schematic readSchematic(const std::string& path);
Schematic parseSchematic(const std::string& text, const std::string& file);

enum class PinUse { Input, Output, Power, Ground };

struct CellSpec {
  std::string file;
  std::string name;
  int drive = 1;
  std::string description;
  std::map<std::string, PinUse> pins;
  std::map<std::string, int> pinLines;
  int pinsLine = 0;                              // the [pins] header
  std::map<std::string, std::string> functions;  // output -> Verilog expression
  std::map<std::string, int> functionLines;
  std::string verilogBody;                       // optional behavioural text in place of functions
  std::string switchRail;                        // a sleep switch's virtual rail, drawn on met2
  double switchLoadUa = 0;                       // the load current that sizes the switch
  int switchLine = 0, switchLoadLine = 0;
};

CellSpec readCellSpec(const std::string& path);
CellSpec parseCellSpec(const std::string& text, const std::string& file);

// Every port of the .subckt has a use in cell.toml, and every pin there is a port.
void checkPorts(const Schematic& schematic, const CellSpec& spec);
// The generator draws every gate at the sizing rule's length and no other.
void checkLengths(const Schematic& schematic, const SizingRule& sizing);

// Series depth n of every device, as the sizing rule defines it.
std::map<std::string, int> seriesDepth(const Schematic& schematic, const CellSpec& spec);
Coord ruleWidth(const SizingRule& sizing, Row row, int depth);

// What a device does, as far as its flavour goes. A pass device lies on a path
// of inner nodes between two signal nets; a keeper or an inverter has its gate
// on a net that pass devices drive, the keeper feeding such a net back.
enum class DeviceRole { Static, Pass, Keeper, Inverter };
const char* roleName(DeviceRole role);
std::map<std::string, DeviceRole> deviceRoles(const Schematic& schematic, const CellSpec& spec);

// The flavours a device may take, its default first: a static device only its
// default, the others also the kit's second 1.8 V flavour where the generator
// draws that flavour at the device's width.
std::vector<std::string> allowedModels(const Device& device, DeviceRole role, const Template& tmpl);

struct SizingFinding {
  std::string device;
  int depth = 0;
  Coord drawn = 0;
  Coord expected = 0;
  DeviceRole role = DeviceRole::Static;
  std::string model;
  std::vector<std::string> allowed;
  bool widthOk = true, modelOk = true;
  bool ok = true;
  std::string where;
};
// A sleep switch's width: the least gate that holds the droop at the load
// current, rounded up to equal fingers on the grid of at most `fingerLimit`.
Coord switchWidth(const SizingRule& sizing, double loadUa, Coord fingerLimit);
// A cell with a [switch] table is a header: one PMOS from a power pin to the
// rail, gated by one input, whose function is `SLEEP ? 1'bz : 1'b1`, sized
// for a load whose fingers fit the span between the flow's taps.
void checkSwitch(const Schematic& schematic, const CellSpec& spec, const SizingRule& sizing, const Template& tmpl);
std::vector<SizingFinding> checkSizing(const Schematic& schematic, const CellSpec& spec, const SizingRule& sizing, const Template& tmpl);

}  // namespace sumplace
